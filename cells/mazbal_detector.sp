* mazbal_detector: square-law leakage detector on rxout with its replica
* first cut from sizing/size_detector.py, the width and bias trimmed to about 90 ua per half
.subckt mazbal_detector rf vdet vdetref vdd vss

* detector half
* 90 um feed sets about 13 ua in the diode, mirrored about 1:6.5 into the detector device
* the diode is long (6 um2) because its vth mismatch goes straight to the offset
xrbd vdd biasd vss sky130_fd_pr__res_high_po w=0.35 l=90
xmbd biasd biasd vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* 50 ff coupling against about 20 ff at the gate, so rxout sees about 14 ff
xcc rf gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrgd biasd gate vss sky130_fd_pr__res_high_po w=0.35 l=55

* near threshold (gm/id about 16), 4.6 kohm load drops about 0.46 v at rest
xmd drain gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=5 ad=1.856 as=2.784 pd=13.96 ps=20.94
xrld vdd drain vss sky130_fd_pr__res_high_po w=0.35 l=4.4

* 0.4 pf holds the drain still at 2.45 ghz, so the device rectifies into its mean current
xcdd drain vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* 5 kohm and 1 pf, tau 5 ns, so the confirming transient can stay short
xrfd drain vdet vss sky130_fd_pr__res_high_po w=0.35 l=5
xcfd vdet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica half, the same devices with its coupling capacitor on vss
xrbr vdd biasr vss sky130_fd_pr__res_high_po w=0.35 l=90
xmbr biasr biasr vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xccr vss gater sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrgr biasr gater vss sky130_fd_pr__res_high_po w=0.35 l=55
xmr drainr gater vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=5 ad=1.856 as=2.784 pd=13.96 ps=20.94
xrlr vdd drainr vss sky130_fd_pr__res_high_po w=0.35 l=4.4
xcdr drainr vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrfr drainr vdetref vss sky130_fd_pr__res_high_po w=0.35 l=5
xcfr vdetref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends mazbal_detector
