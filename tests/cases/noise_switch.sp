on switch stack from out to ground, fed from a 50 ohm antenna held at 290 k
.include header.spice
.param antenna_dtemp=0
.include ../../cells/mazbal_switch.sp
vvddh vddh 0 {vddh}
vgate gate 0 {vddh}
vbias bias 0 0
xsw out 0 gate bias vddh 0 mazbal_switch w=40 nf=4
rant src out 50 dtemp={antenna_dtemp}
vant src 0 dc 0 ac 1
.end
