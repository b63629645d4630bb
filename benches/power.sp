MAZBAL supply power with the transmitter off
.include ../cells/mazbal_core.sp
.include fixtures.sp
.include mixer_load.sp

xcore tx ant rxout vdet vdetref iref
+ c1code0 c1code1 c1code2 c1code3 c2code0 c2code1 c2code2 c2code3
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rcode6 rcode7
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 vdd vddh 0 mazbal_core
xcodes c1code0 c1code1 c1code2 c1code3 c2code0 c2code1 c2code2 c2code3
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rcode6 rcode7
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 code_bus n1=8 n2=8 r=128 c=64

rtx_source tx 0 50
xpackage ant port antenna_network
rantenna port 0 50

* supplies behind their bond wires; the reference current is drawn from vdd, so it counts in the supply
vdd vdd_board 0 {vdd}
xvddpin vdd vdd_board 0 supply_pin
vddh vddh_board 0 {vddh}
xvddhpin vddh vddh_board 0 supply_pin
iref vdd iref 100u
xmixer rxout vdd 0 mixer_load

.control
set num_threads=1
tran 0.1n 100n
let pvdd = -v(vdd_board)*i(vdd)
let pvddh = -v(vddh_board)*i(vddh)
meas tran vdd_w avg pvdd from=60n to=100n
meas tran vddh_w avg pvddh from=60n to=100n
let supply_mw = 1000*(vdd_w + vddh_w)
let vddh_uw = 1e6*vddh_w
print supply_mw vddh_uw
.endc
.end
