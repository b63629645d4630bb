* mazbal_detector: square-law leakage detector on rxout with its replica
* sizes from sizing/size_detector.py
.include mazbal_switch.sp
.subckt mazbal_detector rf vdet vdetref bias vdd vss

* detector half
* bias is the lna's iref mirror gate, so the current follows iref and not the supply or the poly corner

* 50 ff coupling against about 12 ff at the gate, so rxout sees about 10 ff
xcc rf gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* bottom plate on the gate, as in the replica, so rxout sees only the top plate
xpc gate vss mazbal_plate w=5 l=5
xrgd bias gate vss sky130_fd_pr__res_high_po w=0.35 l=55

* the lna mirror's 4.95 um finger and count, about 110 ua near threshold (gm/id about 13)
xmd inner gate vss vss sky130_fd_pr__nfet_01v8 w=9.9 l=0.15 nf=2 ad=1.436 as=2.871 pd=10.48 ps=20.96

* cascode, gate on vdd
* without it the dc transfer moves the drain by the stage gain (about 7) and dibl flattens the curve, while at
* 2.45 ghz the drain is held, so the rf reading came out 2.3 times the dc map
xmcd drain vdd inner vss sky130_fd_pr__nfet_01v8 w=9.9 l=0.15 nf=2 ad=1.436 as=2.871 pd=10.48 ps=20.96
xrld vdd drain vss sky130_fd_pr__res_high_po w=0.35 l=3.3

* 0.4 pf holds the drain still at 2.45 ghz, so the device rectifies into its mean current
xcdd drain vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* 5 kohm and 1 pf, tau 5 ns
xrfd drain vdet vss sky130_fd_pr__res_high_po w=0.35 l=5
xcfd vdet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica half, the same devices with its coupling capacitor on vss
xccr vss gater sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xpcr gater vss mazbal_plate w=5 l=5
xrgr bias gater vss sky130_fd_pr__res_high_po w=0.35 l=55
xmr innerr gater vss vss sky130_fd_pr__nfet_01v8 w=9.9 l=0.15 nf=2 ad=1.436 as=2.871 pd=10.48 ps=20.96
xmcr drainr vdd innerr vss sky130_fd_pr__nfet_01v8 w=9.9 l=0.15 nf=2 ad=1.436 as=2.871 pd=10.48 ps=20.96
xrlr vdd drainr vss sky130_fd_pr__res_high_po w=0.35 l=3.3
xcdr drainr vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrfr drainr vdetref vss sky130_fd_pr__res_high_po w=0.35 l=5
xcfr vdetref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends mazbal_detector
