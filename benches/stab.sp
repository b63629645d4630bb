lna two-port stability with the mixer load, supply and ground behind their bond wires
.include ../cells/mazbal_lna.sp
.include ../cells/mazbal_detector.sp
.include fixtures.sp
.include mixer_load.sp

* the die's vss reaches the board ground through its own bond wire
vdd vdd_board 0 {vdd}
xvddpin vdd vdd_board vss supply_pin
xvsspin vss 0 vss supply_pin
iref vss iref 100u
xlna in out iref vdd vss mazbal_lna
xmix out vdd vss mixer_load
cwire out vss 10f
xdet out vdet vdetref iref vdd vss mazbal_detector

* port drives referred to the die's vss, as the balun secondary and the mixer are on the die
v1 p1 vss dc 0 ac 0
v2 p2 vss dc 0 ac 0
cb1 p1 in 1u
cb2 p2 out 1u

* the input sits between two capacitors, so it needs a dc path for the operating point
rdc in vss 1meg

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
