.include mazbal_switch.sp

.subckt mazbal_bridge tx ant bal c1g0 c1g1 c1g2 c1g3 c1b0 c1b1 c1b2 c1b3 c2g0 c2g1 c2g2 c2g3 c2b0 c2b1 c2b2 c2b3 vddh vss
.param unit=10.34 fixed=23

* unit mim 220 fF, two per leg give 79.5 fF on-minus-off with the switch below (set on the bank bench)
* a fixed mim of 17 um gives k 0.51 to 1.96 on the extracted bridge, but then the matched antenna at kcode 1
* needs less than the balance network's floor; 23 um (k 0.60 to 1.66 at tt) keeps kcode 1 and 15 in range while the rx
* noise figure at ss_hot, which rises about 0.12 dB per um, stays below 10 dB

* c1 fixed part
xc1f tx ant sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed}

* c1 bit 0, 1 unit leg
xc10a0 tx a10 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc10b0 b10 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
* 189 um per device, leg q about 25 from ron 23 ohm against 113 fF
xs10 a10 b10 c1g0 c1b0 vddh vss mazbal_switch_drawn w=189 nf=40 wff=1.5 wsd=0.35 lsd=15.87 wg=0.35 lg=25.06 wb=0.35 lb=3.33 wdn=0.35 ldn=12.94

* c1 bit 1, 2 unit legs
xc11a0 tx a11 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc11a1 tx a11 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc11b0 b11 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc11b1 b11 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
* scaled x2, feeds scaled /2 for about the same 5 ns
xs11 a11 b11 c1g1 c1b1 vddh vss mazbal_switch_drawn w=378 nf=78 wff=2.18 wsd=0.35 lsd=7.77 wg=0.35 lg=12.37 wb=0.35 lb=3.33 wdn=0.35 ldn=6.55

* c1 bit 2, 4 unit legs
xc12a0 tx a12 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc12a1 tx a12 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc12a2 tx a12 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc12a3 tx a12 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc12b0 b12 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc12b1 b12 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc12b2 b12 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc12b3 b12 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
* scaled x4
xs12 a12 b12 c1g2 c1b2 vddh vss mazbal_switch_drawn w=756 nf=154 wff=3.15 wsd=0.35 lsd=3.72 wg=0.35 lg=6.02 wb=0.35 lb=3 wdn=0.35 ldn=3.18

* c1 bit 3, 8 unit legs
xc13a0 tx a13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13a1 tx a13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13a2 tx a13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13a3 tx a13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13a4 tx a13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13a5 tx a13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13a6 tx a13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13a7 tx a13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13b0 b13 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13b1 b13 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13b2 b13 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13b3 b13 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13b4 b13 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13b5 b13 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13b6 b13 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc13b7 b13 ant sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
* scaled x8
xs13 a13 b13 c1g3 c1b3 vddh vss mazbal_switch_drawn w=1512 nf=310 wff=4.52 wsd=0.35 lsd=1.7 wg=0.35 lg=2.85 wb=0.35 lb=1.34 wdn=0.35 ldn=1.43

* c2 fixed part, bottom plate on tx
* every c2 mim keeps its bottom plate off bal, whose metal-3 load to the substrate would
* otherwise sit on the balance side alone; c1 keeps its plates on ant, so ant carries the larger share
xc2f bal tx sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed}

* c2 bit 0, 1 unit leg
xc20a0 tx a20 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc20b0 bal b20 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
* 189 um per device, leg q about 25 from ron 23 ohm against 113 fF
xs20 a20 b20 c2g0 c2b0 vddh vss mazbal_switch_drawn w=189 nf=40 wff=1.5 wsd=0.35 lsd=15.87 wg=0.35 lg=25.06 wb=0.35 lb=3.33 wdn=0.35 ldn=12.94

* c2 bit 1, 2 unit legs
xc21a0 tx a21 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc21a1 tx a21 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc21b0 bal b21 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc21b1 bal b21 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
* scaled x2, feeds scaled /2 for about the same 5 ns
xs21 a21 b21 c2g1 c2b1 vddh vss mazbal_switch_drawn w=378 nf=78 wff=2.18 wsd=0.35 lsd=7.77 wg=0.35 lg=12.37 wb=0.35 lb=3.33 wdn=0.35 ldn=6.55

* c2 bit 2, 4 unit legs
xc22a0 tx a22 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc22a1 tx a22 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc22a2 tx a22 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc22a3 tx a22 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc22b0 bal b22 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc22b1 bal b22 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc22b2 bal b22 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc22b3 bal b22 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
* scaled x4
xs22 a22 b22 c2g2 c2b2 vddh vss mazbal_switch_drawn w=756 nf=154 wff=3.15 wsd=0.35 lsd=3.72 wg=0.35 lg=6.02 wb=0.35 lb=3 wdn=0.35 ldn=3.18

* c2 bit 3, 8 unit legs
xc23a0 tx a23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23a1 tx a23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23a2 tx a23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23a3 tx a23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23a4 tx a23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23a5 tx a23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23a6 tx a23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23a7 tx a23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23b0 bal b23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23b1 bal b23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23b2 bal b23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23b3 bal b23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23b4 bal b23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23b5 bal b23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23b6 bal b23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc23b7 bal b23 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
* scaled x8
xs23 a23 b23 c2g3 c2b3 vddh vss mazbal_switch_drawn w=1512 nf=310 wff=4.52 wsd=0.35 lsd=1.7 wg=0.35 lg=2.85 wb=0.35 lb=1.34 wdn=0.35 ldn=1.43

.ends mazbal_bridge
