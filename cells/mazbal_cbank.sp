.include mazbal_switch.sp

.subckt mazbal_cbank node g0 g1 g2 g3 g4 g5 g6 b0 b1 b2 b3 b4 b5 b6 vddh vss

* fixed part
xcf node vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 0, 1 unit
* a unit is a 30 fF mim each side of the switch, 12.7 fF on and about 1.3 fF off; a bit group shares
* one mim on each side, with the node-side bottom plate on the switch side and the vss-side one on vss
xca0 node a0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xpa0 a0 vss mazbal_plate w=3.9 l=3.9
xcb0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
* 5.36 um per unit gives leg q about 5.4, so an on stack takes under a fifth of the leg's +10 dBm swing
* and the c legs' loss moves the balance less over corners; the single finger is 6.3 um for its step
* 10 um fingers keep the p-wells small
* source-drain feeds settle in 8 ns, at most 67 kohm, to keep the off legs' loss off the r floor
xs0 a0 s0 g0 b0 vddh vss mazbal_switch w=6.3 nf=1 wff=1 wsd=0.35 lsd=71.17 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 1, 2 units
xca1 node a1 sky130_fd_pr__cap_mim_m3_1 w=5.47 l=5.47
xpa1 a1 vss mazbal_plate w=5.47 l=5.47
xcb1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=5.47 l=5.47
* scaled x2
xs1 a1 s1 g1 b1 vddh vss mazbal_switch w=10.72 nf=1 wff=1 wsd=0.35 lsd=71.17 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 2, 4 units
xca2 node a2 sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
xpa2 a2 vss mazbal_plate w=7.58 l=7.58
xcb2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
* scaled x4
xs2 a2 s2 g2 b2 vddh vss mazbal_switch w=21.44 nf=2 wff=1 wsd=0.35 lsd=62.93 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 3, 8 units
xca3 node a3 sky130_fd_pr__cap_mim_m3_1 w=10.74 l=10.74
xpa3 a3 vss mazbal_plate w=10.74 l=10.74
xcb3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=10.74 l=10.74
* scaled x8
xs3 a3 s3 g3 b3 vddh vss mazbal_switch w=42.88 nf=4 wff=1.31 wsd=0.35 lsd=31.19 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 4, 16 units
xca4 node a4 sky130_fd_pr__cap_mim_m3_1 w=15.24 l=15.24
xpa4 a4 vss mazbal_plate w=15.24 l=15.24
xcb4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=15.24 l=15.24
* scaled x16
xs4 a4 s4 g4 b4 vddh vss mazbal_switch w=85.76 nf=10 wff=1.92 wsd=0.35 lsd=15.16 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=48.88

* bit 5, 32 units
xca5 node a5 sky130_fd_pr__cap_mim_m3_1 w=21.62 l=21.62
xpa5 a5 vss mazbal_plate w=21.62 l=21.62
xcb5 s5 vss sky130_fd_pr__cap_mim_m3_1 w=21.62 l=21.62
* scaled x32
xs5 a5 s5 g5 b5 vddh vss mazbal_switch w=171.52 nf=18 wff=2.78 wsd=0.35 lsd=7.1 wg=0.35 lg=38.73 wb=0.35 lb=10 wdn=0.35 ldn=26.9

* bit 6, 64 units
xca6 node a6 sky130_fd_pr__cap_mim_m3_1 w=30.64 l=30.64
xpa6 a6 vss mazbal_plate w=30.64 l=30.64
xcb6 s6 vss sky130_fd_pr__cap_mim_m3_1 w=30.64 l=30.64
* scaled x64
xs6 a6 s6 g6 b6 vddh vss mazbal_switch w=343.04 nf=34 wff=3.99 wsd=0.35 lsd=3.06 wg=0.35 lg=18.88 wb=0.35 lb=10 wdn=0.35 ldn=13.92

* estimated routing load
cwnode node vss 10f
.ends mazbal_cbank
