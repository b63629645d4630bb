* mazbal_bridge, extracted by Magic
.subckt mazbal_bridge a b g xs10_body vddh vss
X0 a g mid xs10_body sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 mid g a xs10_body sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=1 ps=4 w=5 l=0.5
X2 mid g b xs10_body sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=6 as=1 ps=4 w=4 l=0.5
X3 well_10_n20_5_dw vddh vss sky130_fd_pr__res_high_po_0p35 l=1.43
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10.34 w=10.34
Cw0 xs10_body well_10_n20_5_dw 1.2e-13
Cw1 vss well_10_n20_5_dw 1.5e-13
Cw2 a vss 4e-15
Cw3 vss a 1e-15
.ends mazbal_bridge
