* mazbal_lna: inductively degenerated cascode for the balun secondary
* first cut from sizing/size_lna.py --fingers 88, then lg, ls, ct and the tank shunt trimmed in benches/lna.sp
* bottom plates on the second mim terminal, the ones on vss cost nothing
.include mazbal_switch.sp
.subckt mazbal_lna in out iref vdd vss rcg_l=30 ccg_w=50 cdec_w=70 rdec_w=5 crf_w=20

* input coupling, 5.1 pf (-j13 ohm, absorbed in lg)
xcin in g1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* bottom plate on the gate side, where lg takes up its 40 fF
xpin g1 vss mazbal_plate w=50 l=50

* gate inductor, q 10, resonates cin and cgs with the 68+j17 ohm source
* 6.9 nh keeps the lowest nf; with the damped load s11 is -18 db, and 8 nh would restore the match at 0.1 db more nf
lg g1 g2 6.9n
rlg g2 gate 10.62

* input device, 88 fingers of 4.5 um, inside one model bin; 300 to 600 um swept, 400 has the lowest nf
* 89 contacted strips of 0.58 um, the 44 inner ones the drain
xm1 d1 gate s vss sky130_fd_pr__nfet_01v8 w=396 l=0.15 nf=88 ad=114.8 as=117.4 pd=447 ps=457.2

* source inductor, q 10, sets re(zin) near 68 ohm
ls s s2 0.94n
rls s2 vss 1.447

* cascode, gate on a filtered copy of vdd so the supply wire stays out of its gate circuit
xm2 out cg d1 vss sky130_fd_pr__nfet_01v8 w=396 l=0.15 nf=88 ad=114.8 as=117.4 pd=447 ps=457.2
* 31 kohm and 5 pf; 5 pf is -j13 ohm at 2.45 ghz against the cascode's cgs, so the gain drops only 0.1 db
xrcg vdd cg vss sky130_fd_pr__res_high_po w=0.35 l={rcg_l}
xccg cg vss sky130_fd_pr__cap_mim_m3_1 w={ccg_w} l={ccg_w}

* load inductor, q 10, tuned with ct, the cascode drain, the mixer gates, the detector and 10 ff of wire
lload vdd l2 4n
rload l2 out 6.16
xct out ct sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xpt ct vss mazbal_plate w=17.9 l=17.9

* above the band the output is mostly ct, so its series resistor sets |s22| and with it mu up to 20 ghz
* 16 ohm keeps mu above the 0.1 ghz floor of the load inductor at the low resistor corner
xrct ct vss sky130_fd_pr__res_generic_po w=24 l=8

* 720 ohm across the tank, gain near 23 db so the detector stays out of saturation
xrq vdd out sky130_fd_pr__res_generic_po w=1 l=15

* bias mirror 1:40, 100 ua in; 4.95 um fingers stay in the same model bin as xm1
xmb iref iref vss vss sky130_fd_pr__nfet_01v8 w=9.9 l=0.15 nf=2 ad=2.871 as=5.742 pd=11.06 ps=22.12
xcb iref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* 10 kohm gate feed, high against the source so its noise stays small
xrb iref gate vss sky130_fd_pr__res_high_po w=0.35 l=11

* supply decoupling, damped
* 9.8 pf in series with 9.7 ohm, near sqrt(l/c) of the 2 nh supply and ground wires, so their
* resonance near 1.1 ghz has a q below 1; the plain 0.8 pf holds vdd at rf
xcdec vdd dec sky130_fd_pr__cap_mim_m3_1 w={cdec_w} l={cdec_w}
xpdec dec vss mazbal_plate w={cdec_w} l={cdec_w}
xrdec dec vss sky130_fd_pr__res_generic_po w={rdec_w} l=1
xcrf vdd vss sky130_fd_pr__cap_mim_m3_1 w={crf_w} l={crf_w}
.ends mazbal_lna
