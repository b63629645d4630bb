mazbal balance banks, conductance and capacitance at the bank node at 2.45 ghz
.include ../cells/mazbal_rbank.sp
.include ../cells/mazbal_cbank.sp
.include ../cells/mazbal_driver.sp

.csparam low={vdd}

xr node rg0 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vddh 0 mazbal_rbank
xc node cg0 cg1 cg2 cg3 cg4 cg5 cg6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vddh 0 mazbal_cbank
vnode node 0 dc 0 ac 1
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}

* code pins through 1 kohm and the core's drivers, all legs off to start
vrcode0 rcode0_drive 0 0
rrcode0 rcode0_drive rcode0 1k
xdrv_r_0 rcode0 rg0 rb0 vdd vddh 0 mazbal_driver
vrcode1 rcode1_drive 0 0
rrcode1 rcode1_drive rcode1 1k
xdrv_r_1 rcode1 rg1 rb1 vdd vddh 0 mazbal_driver
vrcode2 rcode2_drive 0 0
rrcode2 rcode2_drive rcode2 1k
xdrv_r_2 rcode2 rg2 rb2 vdd vddh 0 mazbal_driver
vrcode3 rcode3_drive 0 0
rrcode3 rcode3_drive rcode3 1k
xdrv_r_3 rcode3 rg3 rb3 vdd vddh 0 mazbal_driver
vrcode4 rcode4_drive 0 0
rrcode4 rcode4_drive rcode4 1k
xdrv_r_4 rcode4 rg4 rb4 vdd vddh 0 mazbal_driver
vrcode5 rcode5_drive 0 0
rrcode5 rcode5_drive rcode5 1k
xdrv_r_5 rcode5 rg5 rb5 vdd vddh 0 mazbal_driver
vrcode6 rcode6_drive 0 0
rrcode6 rcode6_drive rcode6 1k
xdrv_r_6 rcode6 rg6 rb6 vdd vddh 0 mazbal_driver
vrcode7 rcode7_drive 0 0
rrcode7 rcode7_drive rcode7 1k
xdrv_r_7 rcode7 rg7 rb7 vdd vddh 0 mazbal_driver
vccode0 ccode0_drive 0 0
rccode0 ccode0_drive ccode0 1k
xdrv_c_0 ccode0 cg0 cb0 vdd vddh 0 mazbal_driver
vccode1 ccode1_drive 0 0
rccode1 ccode1_drive ccode1 1k
xdrv_c_1 ccode1 cg1 cb1 vdd vddh 0 mazbal_driver
vccode2 ccode2_drive 0 0
rccode2 ccode2_drive ccode2 1k
xdrv_c_2 ccode2 cg2 cb2 vdd vddh 0 mazbal_driver
vccode3 ccode3_drive 0 0
rccode3 ccode3_drive ccode3 1k
xdrv_c_3 ccode3 cg3 cb3 vdd vddh 0 mazbal_driver
vccode4 ccode4_drive 0 0
rccode4 ccode4_drive ccode4 1k
xdrv_c_4 ccode4 cg4 cb4 vdd vddh 0 mazbal_driver
vccode5 ccode5_drive 0 0
rccode5 ccode5_drive ccode5 1k
xdrv_c_5 ccode5 cg5 cb5 vdd vddh 0 mazbal_driver
vccode6 ccode6_drive 0 0
rccode6 ccode6_drive ccode6 1k
xdrv_c_6 ccode6 cg6 cb6 vdd vddh 0 mazbal_driver

.control
set num_threads=1
save i(vnode)
let omega = 2*pi*2.45e9
* r codes with c at 0, then c codes with r at 0, then both full; every major carry is the pair 2^j - 1, 2^j
compose rlist values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 0 0 0 0 0 0 0 0 0 0 0 0 0 255
compose clist values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2 3 4 7 8 15 16 31 32 63 64 127 127
let count = length(rlist)
let gs = vector(count)
let cs = vector(count)
let k = 0
while k < count
  let rest = rlist[k]
  foreach bit 0 1 2 3 4 5 6 7
    let on = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let pin = on*low
    alter vrcode$bit dc = pin
  end
  let rest = clist[k]
  foreach bit 0 1 2 3 4 5 6
    let on = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let pin = on*low
    alter vccode$bit dc = pin
  end
  ac lin 1 2.45e9 2.45e9
  let y = -i(vnode)
  let gs[k] = real(y)
  let cs[k] = imag(y)/omega
  destroy ac1
  let k = k + 1
end

* floors and tops
let g_off_ms = gs[0]*1e3
let c_off_pf = cs[0]*1e12
let g_rfull_ms = gs[15]*1e3
let c_cfull_pf = cs[28]*1e12
let g_full_ms = gs[29]*1e3
let c_full_pf = cs[29]*1e12
let r_lsb_us = (gs[1]-gs[0])*1e6
let c_lsb_ff = (cs[16]-cs[0])*1e15
echo g_off_ms = $&g_off_ms
echo c_off_pf = $&c_off_pf
echo g_full_ms = $&g_full_ms
echo c_full_pf = $&c_full_pf
echo r_lsb_us = $&r_lsb_us
echo c_lsb_ff = $&c_lsb_ff

* carries against the mean step of the bank, in lsb
let r_mean = (gs[15]-gs[0])/255
let c_mean = (cs[28]-cs[0])/127
let r_carry_lsb = 0
foreach bit 1 2 3 4 5 6 7
  let below = 2*$bit - 1
  let error = (gs[below+1]-gs[below])/r_mean - 1
  echo r_carry_lsb_$bit = $&error
  if abs(error) > abs(r_carry_lsb)
    let r_carry_lsb = error
  end
end
let c_carry_lsb = 0
foreach bit 1 2 3 4 5 6
  let below = 2*$bit + 14
  let error = (cs[below+1]-cs[below])/c_mean - 1
  echo c_carry_lsb_$bit = $&error
  if abs(error) > abs(c_carry_lsb)
    let c_carry_lsb = error
  end
end
echo r_carry_lsb = $&r_carry_lsb
echo c_carry_lsb = $&c_carry_lsb
.endc
.end
