MAZBAL Tx insertion loss at k = 1 and k = 0.5
.include ../cells/mazbal_core.sp
.include fixtures.sp
.include mixer_load.sp

* balance codes for the matched antenna at typical, from the trim search (k = 1) and make range
* (k = 0.5, where the c code sits on its floor)
.param n2=8 rcode=89 ccode=35

xcore tx ant rxout vdet vdetref iref
+ c1code0 c1code1 c1code2 c1code3 c2code0 c2code1 c2code2 c2code3
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rcode6 rcode7
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 vdd vddh 0 mazbal_core
xcodes c1code0 c1code1 c1code2 c1code3 c2code0 c2code1 c2code2 c2code3
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rcode6 rcode7
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 code_bus n1={16-n2} n2={n2} r={rcode} c={ccode}

* tx from 50 ohm, antenna port in 50 ohm
vtx tx_source 0 dc 0 ac 1
rtx_source tx_source tx 50
xpackage ant port antenna_network
rantenna port 0 50

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
iref vdd iref 100u
xmixer rxout vdd 0 mixer_load

.control
set num_threads=1
alterparam n2=8
alterparam rcode=89
alterparam ccode=35
reset
ac lin 1 2.45g 2.45g
wrdata il_k1.txt v(port) v(tx_source)
alterparam n2=1
alterparam rcode=63
alterparam ccode=0
reset
ac lin 1 2.45g 2.45g
wrdata il_k05.txt v(port) v(tx_source)
.endc
.end
