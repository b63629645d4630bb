* package and board between the die pad and the antenna port
.subckt antenna_network pad port
cpad pad 0 250f
lbond pad port 0.8n
cboard port 0 450f
.ends antenna_network

* code pin, 1 kohm source resistance
.subckt code_pin pin drive
rsource drive pin 1k
.ends code_pin

* the 23 bank bits from their codes, static, each through its pin's 1 kohm
.func codebit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}
.subckt code_bus c1code0 c1code1 c1code2 c1code3 c2code0 c2code1 c2code2 c2code3 rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rcode6 rcode7 ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 n1=8 n2=8 r=128 c=64
vc1code0 c1code0_drive 0 dc {codebit(n1,0)*vdd}
xc1code0 c1code0 c1code0_drive code_pin
vc1code1 c1code1_drive 0 dc {codebit(n1,1)*vdd}
xc1code1 c1code1 c1code1_drive code_pin
vc1code2 c1code2_drive 0 dc {codebit(n1,2)*vdd}
xc1code2 c1code2 c1code2_drive code_pin
vc1code3 c1code3_drive 0 dc {codebit(n1,3)*vdd}
xc1code3 c1code3 c1code3_drive code_pin
vc2code0 c2code0_drive 0 dc {codebit(n2,0)*vdd}
xc2code0 c2code0 c2code0_drive code_pin
vc2code1 c2code1_drive 0 dc {codebit(n2,1)*vdd}
xc2code1 c2code1 c2code1_drive code_pin
vc2code2 c2code2_drive 0 dc {codebit(n2,2)*vdd}
xc2code2 c2code2 c2code2_drive code_pin
vc2code3 c2code3_drive 0 dc {codebit(n2,3)*vdd}
xc2code3 c2code3 c2code3_drive code_pin
vrcode0 rcode0_drive 0 dc {codebit(r,0)*vdd}
xrcode0 rcode0 rcode0_drive code_pin
vrcode1 rcode1_drive 0 dc {codebit(r,1)*vdd}
xrcode1 rcode1 rcode1_drive code_pin
vrcode2 rcode2_drive 0 dc {codebit(r,2)*vdd}
xrcode2 rcode2 rcode2_drive code_pin
vrcode3 rcode3_drive 0 dc {codebit(r,3)*vdd}
xrcode3 rcode3 rcode3_drive code_pin
vrcode4 rcode4_drive 0 dc {codebit(r,4)*vdd}
xrcode4 rcode4 rcode4_drive code_pin
vrcode5 rcode5_drive 0 dc {codebit(r,5)*vdd}
xrcode5 rcode5 rcode5_drive code_pin
vrcode6 rcode6_drive 0 dc {codebit(r,6)*vdd}
xrcode6 rcode6 rcode6_drive code_pin
vrcode7 rcode7_drive 0 dc {codebit(r,7)*vdd}
xrcode7 rcode7 rcode7_drive code_pin
vccode0 ccode0_drive 0 dc {codebit(c,0)*vdd}
xccode0 ccode0 ccode0_drive code_pin
vccode1 ccode1_drive 0 dc {codebit(c,1)*vdd}
xccode1 ccode1 ccode1_drive code_pin
vccode2 ccode2_drive 0 dc {codebit(c,2)*vdd}
xccode2 ccode2 ccode2_drive code_pin
vccode3 ccode3_drive 0 dc {codebit(c,3)*vdd}
xccode3 ccode3 ccode3_drive code_pin
vccode4 ccode4_drive 0 dc {codebit(c,4)*vdd}
xccode4 ccode4 ccode4_drive code_pin
vccode5 ccode5_drive 0 dc {codebit(c,5)*vdd}
xccode5 ccode5 ccode5_drive code_pin
vccode6 ccode6_drive 0 dc {codebit(c,6)*vdd}
xccode6 ccode6 ccode6_drive code_pin
.ends code_bus

* supply or ground pin, die pad to board through its bond wire
* 1 nh and 0.2 ohm for a 1.5 mm wire, the pad as the antenna pad's 250 ff
.subckt supply_pin die board vss lbond=1n
cpad die vss 250f
lbond die wire {lbond}
rbond wire board 0.2
.ends supply_pin
