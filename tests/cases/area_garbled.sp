* an expression names a parameter that no one sets
.subckt top a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w={width} l=10
.ends top
