* two-level hierarchy for the device-area sum: top holds 215.48 um2
.subckt leaf a b w=2 l=0.5
xm1 a b a b sky130_fd_pr__nfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29}
+ pd=1 ps=1
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends leaf

.subckt top a b
.param size=4
xr1 a b b sky130_fd_pr__res_high_po w=0.35 l=20
xl1 a b leaf w={size} l=1
xl2 a b leaf
r1 a b 1k
l1 a b 1n
.ends top
