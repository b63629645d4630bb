MAZBAL receive noise figure at k = 1 and k = 2
.include ../cells/mazbal_core.sp
.include fixtures.sp
.include mixer_load.sp

* bridge and balance codes, found at each corner by nf.py's own balance search
.param n1=8 n2=8 rcode=128 ccode=64

* ngspice makes a resistor noisy at its temperature plus 27 c, so nf.py sets dtemp to 16.85 less the corner's
.param antenna_dtemp=0

xcore tx ant rxout vdet vdetref iref
+ c1code0 c1code1 c1code2 c1code3 c2code0 c2code1 c2code2 c2code3
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rcode6 rcode7
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 vdd vddh 0 mazbal_core
xcodes c1code0 c1code1 c1code2 c1code3 c2code0 c2code1 c2code2 c2code3
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rcode6 rcode7
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 code_bus n1={n1} n2={n2} r={rcode} c={ccode}

* tx port in 50 ohm
rtx tx 0 50

* antenna, the only part at 290 k
xpackage ant port antenna_network
rant port antsrc 50 dtemp={antenna_dtemp}
vant antsrc 0 dc 0 ac 1

* supplies behind their bond wires, ground on the paddle
vdd vdd_board 0 {vdd}
xvddpin vdd vdd_board 0 supply_pin
vddh vddh_board 0 {vddh}
xvddhpin vddh vddh_board 0 supply_pin
iref vdd iref 100u
xmixer rxout vdd 0 mixer_load
.end
