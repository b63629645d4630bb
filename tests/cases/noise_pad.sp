3 dB pi pad of res_generic_po between a 50 ohm antenna at 290 k and a noiseless 50 ohm load
.include header.spice
.param shunt=6 series=1.5 antenna_dtemp=0
rant src in 50 dtemp={antenna_dtemp}
vant src 0 dc 0 ac 1
xshunt1 in 0 sky130_fd_pr__res_generic_po w=1 l={shunt}
xseries in out sky130_fd_pr__res_generic_po w=4 l={series}
xshunt2 out 0 sky130_fd_pr__res_generic_po w=1 l={shunt}
rload out 0 50 noisy=0
.end
