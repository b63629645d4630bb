.include mazbal_switch.sp

.subckt mazbal_cbank node g0 g1 g2 g3 g4 g5 g6 b0 b1 b2 b3 b4 b5 b6 vddh vss

* fixed part
xcf node vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 0, 1 unit
* a unit is a 27 fF mim each side of the switch, and a bit group shares one mim on each side
* the node-side bottom plate is on the switch side, where the mim hides part of it, and the vss-side one on vss
xca0 node a0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xpa0 a0 vss mazbal_plate w=3.72 l=3.72
xcb0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
* 4.8 um per unit gives leg q about 5.4, so an on stack takes under a fifth of the leg's +10 dBm swing
* and the c legs' loss moves the balance less over corners; the single finger is 5.67 um for its step
* 10 um fingers keep the p-wells small
* source-drain feeds settle in 8 ns, at most 67 kohm, to keep the off legs' loss off the r floor
xs0 a0 s0 g0 b0 vddh vss mazbal_switch w=5.67 nf=1 wff=1 wsd=0.35 lsd=71.17 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 1, 2 units
xca1 node a1 sky130_fd_pr__cap_mim_m3_1 w=5.21 l=5.21
xpa1 a1 vss mazbal_plate w=5.21 l=5.21
xcb1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=5.21 l=5.21
* scaled x2
xs1 a1 s1 g1 b1 vddh vss mazbal_switch w=9.68 nf=1 wff=1 wsd=0.35 lsd=71.17 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 2, 4 units
xca2 node a2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xpa2 a2 vss mazbal_plate w=7.2 l=7.2
xcb2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
* scaled x4
xs2 a2 s2 g2 b2 vddh vss mazbal_switch w=19.36 nf=2 wff=1 wsd=0.35 lsd=69.04 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 3, 8 units
xca3 node a3 sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
xpa3 a3 vss mazbal_plate w=10.2 l=10.2
xcb3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
* scaled x8
xs3 a3 s3 g3 b3 vddh vss mazbal_switch w=38.72 nf=4 wff=1.24 wsd=0.35 lsd=34.62 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 4, 16 units
xca4 node a4 sky130_fd_pr__cap_mim_m3_1 w=14.49 l=14.49
xpa4 a4 vss mazbal_plate w=14.49 l=14.49
xcb4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=14.49 l=14.49
* scaled x16
xs4 a4 s4 g4 b4 vddh vss mazbal_switch w=77.44 nf=8 wff=1.82 wsd=0.35 lsd=16.85 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=53.67

* bit 5, 32 units
xca5 node a5 sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55
xpa5 a5 vss mazbal_plate w=20.55 l=20.55
xcb5 s5 vss sky130_fd_pr__cap_mim_m3_1 w=20.55 l=20.55
* scaled x32
xs5 a5 s5 g5 b5 vddh vss mazbal_switch w=154.88 nf=16 wff=2.63 wsd=0.35 lsd=7.95 wg=0.35 lg=43.02 wb=0.35 lb=10 wdn=0.35 ldn=29.61

* bit 6, 64 units
xca6 node a6 sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
xpa6 a6 vss mazbal_plate w=29.12 l=29.12
xcb6 s6 vss sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
* scaled x64
xs6 a6 s6 g6 b6 vddh vss mazbal_switch w=309.76 nf=32 wff=3.79 wsd=0.35 lsd=3.49 wg=0.35 lg=21 wb=0.35 lb=10 wdn=0.35 ldn=15.29

* estimated routing load
cwnode node vss 10f
.ends mazbal_cbank
