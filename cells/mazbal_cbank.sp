.include mazbal_switch.sp

* one unit leg, 30 fF mims give 12.7 fF on and about 1.3 fF off
.subckt mazbal_cbank_leg node a b vss
xca node a sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74
.ends mazbal_cbank_leg

.subckt mazbal_cbank node g0 g1 g2 g3 g4 g5 g6 b0 b1 b2 b3 b4 b5 b6 vddh vss

* fixed part
xcf node vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 0, 1 unit leg
xl0_0 node a0 s0 vss mazbal_cbank_leg
* 5.36 um per unit gives leg q about 5.4, so an on stack takes under a fifth of the leg's +10 dBm swing
* and the c legs' loss moves the balance less over corners; the single finger is 6.3 um for its step
* 10 um fingers keep the p-wells small
* source-drain feeds settle in 8 ns, at most 67 kohm, to keep the off legs' loss off the r floor
xs0 a0 s0 g0 b0 vddh vss mazbal_switch w=6.3 nf=1 wff=1 wsd=0.35 lsd=71.17 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 1, 2 unit legs
xl1_0 node a1 s1 vss mazbal_cbank_leg
xl1_1 node a1 s1 vss mazbal_cbank_leg
* scaled x2
xs1 a1 s1 g1 b1 vddh vss mazbal_switch w=10.72 nf=1 wff=1 wsd=0.35 lsd=71.17 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 2, 4 unit legs
xl2_0 node a2 s2 vss mazbal_cbank_leg
xl2_1 node a2 s2 vss mazbal_cbank_leg
xl2_2 node a2 s2 vss mazbal_cbank_leg
xl2_3 node a2 s2 vss mazbal_cbank_leg
* scaled x4
xs2 a2 s2 g2 b2 vddh vss mazbal_switch w=21.44 nf=2 wff=1 wsd=0.35 lsd=64.01 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 3, 8 unit legs
xl3_0 node a3 s3 vss mazbal_cbank_leg
xl3_1 node a3 s3 vss mazbal_cbank_leg
xl3_2 node a3 s3 vss mazbal_cbank_leg
xl3_3 node a3 s3 vss mazbal_cbank_leg
xl3_4 node a3 s3 vss mazbal_cbank_leg
xl3_5 node a3 s3 vss mazbal_cbank_leg
xl3_6 node a3 s3 vss mazbal_cbank_leg
xl3_7 node a3 s3 vss mazbal_cbank_leg
* scaled x8
xs3 a3 s3 g3 b3 vddh vss mazbal_switch w=42.88 nf=4 wff=1.31 wsd=0.35 lsd=31.64 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 4, 16 unit legs
xl4_0 node a4 s4 vss mazbal_cbank_leg
xl4_1 node a4 s4 vss mazbal_cbank_leg
xl4_2 node a4 s4 vss mazbal_cbank_leg
xl4_3 node a4 s4 vss mazbal_cbank_leg
xl4_4 node a4 s4 vss mazbal_cbank_leg
xl4_5 node a4 s4 vss mazbal_cbank_leg
xl4_6 node a4 s4 vss mazbal_cbank_leg
xl4_7 node a4 s4 vss mazbal_cbank_leg
xl4_8 node a4 s4 vss mazbal_cbank_leg
xl4_9 node a4 s4 vss mazbal_cbank_leg
xl4_10 node a4 s4 vss mazbal_cbank_leg
xl4_11 node a4 s4 vss mazbal_cbank_leg
xl4_12 node a4 s4 vss mazbal_cbank_leg
xl4_13 node a4 s4 vss mazbal_cbank_leg
xl4_14 node a4 s4 vss mazbal_cbank_leg
xl4_15 node a4 s4 vss mazbal_cbank_leg
* scaled x16
xs4 a4 s4 g4 b4 vddh vss mazbal_switch w=85.76 nf=10 wff=1.92 wsd=0.35 lsd=15.33 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=48.88

* bit 5, 32 unit legs
xl5_0 node a5 s5 vss mazbal_cbank_leg
xl5_1 node a5 s5 vss mazbal_cbank_leg
xl5_2 node a5 s5 vss mazbal_cbank_leg
xl5_3 node a5 s5 vss mazbal_cbank_leg
xl5_4 node a5 s5 vss mazbal_cbank_leg
xl5_5 node a5 s5 vss mazbal_cbank_leg
xl5_6 node a5 s5 vss mazbal_cbank_leg
xl5_7 node a5 s5 vss mazbal_cbank_leg
xl5_8 node a5 s5 vss mazbal_cbank_leg
xl5_9 node a5 s5 vss mazbal_cbank_leg
xl5_10 node a5 s5 vss mazbal_cbank_leg
xl5_11 node a5 s5 vss mazbal_cbank_leg
xl5_12 node a5 s5 vss mazbal_cbank_leg
xl5_13 node a5 s5 vss mazbal_cbank_leg
xl5_14 node a5 s5 vss mazbal_cbank_leg
xl5_15 node a5 s5 vss mazbal_cbank_leg
xl5_16 node a5 s5 vss mazbal_cbank_leg
xl5_17 node a5 s5 vss mazbal_cbank_leg
xl5_18 node a5 s5 vss mazbal_cbank_leg
xl5_19 node a5 s5 vss mazbal_cbank_leg
xl5_20 node a5 s5 vss mazbal_cbank_leg
xl5_21 node a5 s5 vss mazbal_cbank_leg
xl5_22 node a5 s5 vss mazbal_cbank_leg
xl5_23 node a5 s5 vss mazbal_cbank_leg
xl5_24 node a5 s5 vss mazbal_cbank_leg
xl5_25 node a5 s5 vss mazbal_cbank_leg
xl5_26 node a5 s5 vss mazbal_cbank_leg
xl5_27 node a5 s5 vss mazbal_cbank_leg
xl5_28 node a5 s5 vss mazbal_cbank_leg
xl5_29 node a5 s5 vss mazbal_cbank_leg
xl5_30 node a5 s5 vss mazbal_cbank_leg
xl5_31 node a5 s5 vss mazbal_cbank_leg
* scaled x32
xs5 a5 s5 g5 b5 vddh vss mazbal_switch w=171.52 nf=18 wff=2.78 wsd=0.35 lsd=7.17 wg=0.35 lg=38.73 wb=0.35 lb=10 wdn=0.35 ldn=26.9

* bit 6, 64 unit legs
xl6_0 node a6 s6 vss mazbal_cbank_leg
xl6_1 node a6 s6 vss mazbal_cbank_leg
xl6_2 node a6 s6 vss mazbal_cbank_leg
xl6_3 node a6 s6 vss mazbal_cbank_leg
xl6_4 node a6 s6 vss mazbal_cbank_leg
xl6_5 node a6 s6 vss mazbal_cbank_leg
xl6_6 node a6 s6 vss mazbal_cbank_leg
xl6_7 node a6 s6 vss mazbal_cbank_leg
xl6_8 node a6 s6 vss mazbal_cbank_leg
xl6_9 node a6 s6 vss mazbal_cbank_leg
xl6_10 node a6 s6 vss mazbal_cbank_leg
xl6_11 node a6 s6 vss mazbal_cbank_leg
xl6_12 node a6 s6 vss mazbal_cbank_leg
xl6_13 node a6 s6 vss mazbal_cbank_leg
xl6_14 node a6 s6 vss mazbal_cbank_leg
xl6_15 node a6 s6 vss mazbal_cbank_leg
xl6_16 node a6 s6 vss mazbal_cbank_leg
xl6_17 node a6 s6 vss mazbal_cbank_leg
xl6_18 node a6 s6 vss mazbal_cbank_leg
xl6_19 node a6 s6 vss mazbal_cbank_leg
xl6_20 node a6 s6 vss mazbal_cbank_leg
xl6_21 node a6 s6 vss mazbal_cbank_leg
xl6_22 node a6 s6 vss mazbal_cbank_leg
xl6_23 node a6 s6 vss mazbal_cbank_leg
xl6_24 node a6 s6 vss mazbal_cbank_leg
xl6_25 node a6 s6 vss mazbal_cbank_leg
xl6_26 node a6 s6 vss mazbal_cbank_leg
xl6_27 node a6 s6 vss mazbal_cbank_leg
xl6_28 node a6 s6 vss mazbal_cbank_leg
xl6_29 node a6 s6 vss mazbal_cbank_leg
xl6_30 node a6 s6 vss mazbal_cbank_leg
xl6_31 node a6 s6 vss mazbal_cbank_leg
xl6_32 node a6 s6 vss mazbal_cbank_leg
xl6_33 node a6 s6 vss mazbal_cbank_leg
xl6_34 node a6 s6 vss mazbal_cbank_leg
xl6_35 node a6 s6 vss mazbal_cbank_leg
xl6_36 node a6 s6 vss mazbal_cbank_leg
xl6_37 node a6 s6 vss mazbal_cbank_leg
xl6_38 node a6 s6 vss mazbal_cbank_leg
xl6_39 node a6 s6 vss mazbal_cbank_leg
xl6_40 node a6 s6 vss mazbal_cbank_leg
xl6_41 node a6 s6 vss mazbal_cbank_leg
xl6_42 node a6 s6 vss mazbal_cbank_leg
xl6_43 node a6 s6 vss mazbal_cbank_leg
xl6_44 node a6 s6 vss mazbal_cbank_leg
xl6_45 node a6 s6 vss mazbal_cbank_leg
xl6_46 node a6 s6 vss mazbal_cbank_leg
xl6_47 node a6 s6 vss mazbal_cbank_leg
xl6_48 node a6 s6 vss mazbal_cbank_leg
xl6_49 node a6 s6 vss mazbal_cbank_leg
xl6_50 node a6 s6 vss mazbal_cbank_leg
xl6_51 node a6 s6 vss mazbal_cbank_leg
xl6_52 node a6 s6 vss mazbal_cbank_leg
xl6_53 node a6 s6 vss mazbal_cbank_leg
xl6_54 node a6 s6 vss mazbal_cbank_leg
xl6_55 node a6 s6 vss mazbal_cbank_leg
xl6_56 node a6 s6 vss mazbal_cbank_leg
xl6_57 node a6 s6 vss mazbal_cbank_leg
xl6_58 node a6 s6 vss mazbal_cbank_leg
xl6_59 node a6 s6 vss mazbal_cbank_leg
xl6_60 node a6 s6 vss mazbal_cbank_leg
xl6_61 node a6 s6 vss mazbal_cbank_leg
xl6_62 node a6 s6 vss mazbal_cbank_leg
xl6_63 node a6 s6 vss mazbal_cbank_leg
* scaled x64
xs6 a6 s6 g6 b6 vddh vss mazbal_switch w=343.04 nf=34 wff=3.99 wsd=0.35 lsd=3.09 wg=0.35 lg=18.88 wb=0.35 lb=10 wdn=0.35 ldn=13.92

* estimated wire load until the bank is drawn
cwnode node vss 10f
cwa0 a0 vss 0.1f
cws0 s0 vss 0.1f
cwa1 a1 vss 0.2f
cws1 s1 vss 0.2f
cwa2 a2 vss 0.4f
cws2 s2 vss 0.4f
cwa3 a3 vss 0.8f
cws3 s3 vss 0.8f
cwa4 a4 vss 1.6f
cws4 s4 vss 1.6f
cwa5 a5 vss 3.2f
cws5 s5 vss 3.2f
cwa6 a6 vss 6.4f
cws6 s6 vss 6.4f
.ends mazbal_cbank
