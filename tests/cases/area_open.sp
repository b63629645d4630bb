* a subcircuit that never ends
.subckt top a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
