res_generic_po from out to ground, fed from a 50 ohm antenna held at 290 k
.include header.spice
.param antenna_dtemp=0
.param length=10
xr out 0 sky130_fd_pr__res_generic_po w=2 l={length}
rant src out 50 dtemp={antenna_dtemp}
vant src 0 dc 0 ac 1
.end
