mazbal balance banks, conductance and capacitance at the bank node at 2.45 ghz
.include ../cells/mazbal_rbank.sp
.include ../cells/mazbal_cbank.sp

.csparam high={vddh}

xr node rg0 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vddh 0 mazbal_rbank
xc node cg0 cg1 cg2 cg3 cg4 cg5 cg6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vddh 0 mazbal_cbank
vnode node 0 dc 0 ac 1
vvddh vddh 0 {vddh}

* code sources, all legs off to start
vrg0 rg0 0 0
vrg1 rg1 0 0
vrg2 rg2 0 0
vrg3 rg3 0 0
vrg4 rg4 0 0
vrg5 rg5 0 0
vrg6 rg6 0 0
vrg7 rg7 0 0
vrb0 rb0 0 {vddh}
vrb1 rb1 0 {vddh}
vrb2 rb2 0 {vddh}
vrb3 rb3 0 {vddh}
vrb4 rb4 0 {vddh}
vrb5 rb5 0 {vddh}
vrb6 rb6 0 {vddh}
vrb7 rb7 0 {vddh}
vcg0 cg0 0 0
vcg1 cg1 0 0
vcg2 cg2 0 0
vcg3 cg3 0 0
vcg4 cg4 0 0
vcg5 cg5 0 0
vcg6 cg6 0 0
vcb0 cb0 0 {vddh}
vcb1 cb1 0 {vddh}
vcb2 cb2 0 {vddh}
vcb3 cb3 0 {vddh}
vcb4 cb4 0 {vddh}
vcb5 cb5 0 {vddh}
vcb6 cb6 0 {vddh}

.control
set num_threads=1
save i(vnode)
let omega = 2*pi*2.45e9
* r and c code pairs: both off, r lsb, r carry below and above, c lsb, c carry below and above, both full
compose rlist values 0 1 127 128 0 0 0 0 255
compose clist values 0 0 0 0 1 63 64 0 127
let gs = vector(9)
let cs = vector(9)
foreach k 0 1 2 3 4 5 6 7 8
  let rest = rlist[$k]
  foreach bit 0 1 2 3 4 5 6 7
    let on = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let gate = on*high
    let bias = (1-on)*high
    alter vrg$bit dc = gate
    alter vrb$bit dc = bias
  end
  let rest = clist[$k]
  foreach bit 0 1 2 3 4 5 6
    let on = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let gate = on*high
    let bias = (1-on)*high
    alter vcg$bit dc = gate
    alter vcb$bit dc = bias
  end
  ac lin 1 2.45e9 2.45e9
  let y = -i(vnode)
  let gs[$k] = real(y)
  let cs[$k] = imag(y)/omega
  destroy ac1
end
let g_off_ms = gs[0]*1e3
let c_off_pf = cs[0]*1e12
let r_lsb_us = (gs[1]-gs[0])*1e6
let r_carry_lsb = (gs[3]-gs[2])/(gs[1]-gs[0])
let c_lsb_ff = (cs[4]-cs[0])*1e15
let c_carry_lsb = (cs[6]-cs[5])/(cs[4]-cs[0])
let g_full_ms = gs[8]*1e3
let c_full_pf = cs[8]*1e12
let g_rfull_ms = gs[7]*1e3
let c_rfull_pf = cs[7]*1e12
echo g_off_ms = $&g_off_ms
echo c_off_pf = $&c_off_pf
echo r_lsb_us = $&r_lsb_us
echo r_carry_lsb = $&r_carry_lsb
echo c_lsb_ff = $&c_lsb_ff
echo c_carry_lsb = $&c_carry_lsb
echo g_full_ms = $&g_full_ms
echo c_full_pf = $&c_full_pf
.endc
.end
