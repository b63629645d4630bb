lna two-port stability with the mixer load
.include ../cells/mazbal_lna.sp
.include ../cells/mazbal_detector.sp
.include mixer_load.sp
vdd vdd 0 {vdd}
iref 0 iref 100u
xlna in out iref vdd 0 mazbal_lna
xmix out vdd 0 mixer_load
cwire out 0 10f
xdet out vdet vdetref iref vdd 0 mazbal_detector

* port drives for the y parameters, dc blocked so the bias is untouched
v1 p1 0 dc 0 ac 0
v2 p2 0 dc 0 ac 0
cb1 p1 in 1u
cb2 p2 out 1u

* the input sits between two capacitors, so it needs a dc path for the operating point
rdc in 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v1#branch v2#branch
op
alter v1 acmag=1
ac dec 40 0.1g 20g
let y11 = -v1#branch
let y21 = -v2#branch
wrdata stab_port1.dat y11 y21
alter v1 acmag=0
alter v2 acmag=1
ac dec 40 0.1g 20g
let y12 = -v1#branch
let y22 = -v2#branch
wrdata stab_port2.dat y12 y22
.endc
.end
