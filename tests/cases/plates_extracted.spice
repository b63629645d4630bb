* three isolated mims in ext2spice's form, bottom plates from 12.37 aF/um2 and 40.99 aF/um on the plate 0.3 um beyond the capm

X0 c1_0# m3_0# sky130_fd_pr__cap_mim_m3_1 l=3.74 w=3.74
X1 c1_1# m3_1# sky130_fd_pr__cap_mim_m3_1 l=10.34 w=10.34
X2 c1_2# m3_2# sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 m3_0# VSUBS 0.94458f **FLOATING
C3 c1_0# VSUBS 0.4f **FLOATING
C1 m3_1# VSUBS 3.27421f **FLOATING
C4 c1_1# VSUBS 0.4f **FLOATING
C2 m3_2# VSUBS 16.59995f **FLOATING
C5 c1_2# VSUBS 0.4f **FLOATING
