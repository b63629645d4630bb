.include mazbal_switch.sp

.subckt mazbal_rbank node g0 g1 g2 g3 g4 g5 g6 g7 b0 b1 b2 b3 b4 b5 b6 b7 vddh vss

* fixed part, a weak dc path only, because the off legs' bias feeds already give about 2 ms
xrf node vss sky130_fd_pr__res_generic_po w=0.4 l=400

* bit 0, 1 unit leg
* a unit leg is its own poly in series with the mim-switch-mim element, and a bit group shares one mim on
* each side, with the series reactance of the two at 0.25 of the leg's resistance
* the node-side mim comes first and has its bottom plate on the poly side, reached through the mim alone, so the
* plate adds no loss (behind the poly it cost 0.5 mS of floor at ss_hot)
* that mim is cap_mim_m3_2, because its metal-4 plate carries a fifth less than metal 3
* the vss-side mim has its bottom plate on vss
* the polys are trimmed per group for the major carries
xca0 node m0 sky130_fd_pr__cap_mim_m3_2 w=5.38 l=5.38
xpa0 m0 vss mazbal_plate_m4 w=5.38 l=5.38
xr0_0 m0 a0 sky130_fd_pr__res_generic_po w=0.4 l=36.86
xcb0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38
* 2.05 um per unit keeps ron at 0.25 of the leg, so an on stack takes a quarter of the +10 dBm swing
* this single finger is 3 um because a narrow device loses step to its threshold shift
* source-drain feeds settle in 8 ns, because an off leg loses about its mim over that time constant
xs0 a0 s0 g0 b0 vddh vss mazbal_switch w=3 nf=1 wff=1 wsd=0.35 lsd=127.94 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 1, 2 unit legs
xca1 node m1 sky130_fd_pr__cap_mim_m3_2 w=7.67 l=7.67
xpa1 m1 vss mazbal_plate_m4 w=7.67 l=7.67
xr1_0 m1 a1 sky130_fd_pr__res_generic_po w=0.4 l=41.63
xr1_1 m1 a1 sky130_fd_pr__res_generic_po w=0.4 l=41.63
xcb1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=7.67 l=7.67
* 4.6 um for the same reason
xs1 a1 s1 g1 b1 vddh vss mazbal_switch w=4.6 nf=1 wff=1 wsd=0.35 lsd=65.49 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 2, 4 unit legs
xca2 node m2 sky130_fd_pr__cap_mim_m3_2 w=10.91 l=10.91
xpa2 m2 vss mazbal_plate_m4 w=10.91 l=10.91
xr2_0 m2 a2 sky130_fd_pr__res_generic_po w=0.4 l=43.53
xr2_1 m2 a2 sky130_fd_pr__res_generic_po w=0.4 l=43.53
xr2_2 m2 a2 sky130_fd_pr__res_generic_po w=0.4 l=43.53
xr2_3 m2 a2 sky130_fd_pr__res_generic_po w=0.4 l=43.53
xcb2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=10.91 l=10.91
* scaled x4
xs2 a2 s2 g2 b2 vddh vss mazbal_switch w=8.2 nf=2 wff=1 wsd=0.35 lsd=32.78 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 3, 8 unit legs
xca3 node m3 sky130_fd_pr__cap_mim_m3_2 w=15.49 l=15.49
xpa3 m3 vss mazbal_plate_m4 w=15.49 l=15.49
xr3_0 m3 a3 sky130_fd_pr__res_generic_po w=0.4 l=44.3
xr3_1 m3 a3 sky130_fd_pr__res_generic_po w=0.4 l=44.3
xr3_2 m3 a3 sky130_fd_pr__res_generic_po w=0.4 l=44.3
xr3_3 m3 a3 sky130_fd_pr__res_generic_po w=0.4 l=44.3
xr3_4 m3 a3 sky130_fd_pr__res_generic_po w=0.4 l=44.3
xr3_5 m3 a3 sky130_fd_pr__res_generic_po w=0.4 l=44.3
xr3_6 m3 a3 sky130_fd_pr__res_generic_po w=0.4 l=44.3
xr3_7 m3 a3 sky130_fd_pr__res_generic_po w=0.4 l=44.3
xcb3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=15.49 l=15.49
* scaled x8
xs3 a3 s3 g3 b3 vddh vss mazbal_switch w=16.4 nf=4 wff=1 wsd=0.35 lsd=16.03 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 4, 16 unit legs
xca4 node m4 sky130_fd_pr__cap_mim_m3_2 w=21.97 l=21.97
xpa4 m4 vss mazbal_plate_m4 w=21.97 l=21.97
xr4_0 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_1 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_2 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_3 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_4 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_5 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_6 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_7 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_8 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_9 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_10 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_11 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_12 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_13 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_14 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr4_15 m4 a4 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xcb4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=21.97 l=21.97
* scaled x16
xs4 a4 s4 g4 b4 vddh vss mazbal_switch w=32.8 nf=8 wff=1.13 wsd=0.35 lsd=7.55 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 5, 32 unit legs
xca5 node m5 sky130_fd_pr__cap_mim_m3_2 w=31.13 l=31.13
xpa5 m5 vss mazbal_plate_m4 w=31.13 l=31.13
xr5_0 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_1 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_2 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_3 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_4 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_5 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_6 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_7 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_8 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_9 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_10 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_11 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_12 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_13 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_14 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_15 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_16 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_17 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_18 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_19 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_20 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_21 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_22 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_23 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_24 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_25 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_26 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_27 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_28 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_29 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_30 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_31 m5 a5 sky130_fd_pr__res_generic_po w=0.4 l=45
xcb5 s5 vss sky130_fd_pr__cap_mim_m3_1 w=31.13 l=31.13
* scaled x32
xs5 a5 s5 g5 b5 vddh vss mazbal_switch w=65.6 nf=14 wff=1.66 wsd=0.35 lsd=3.29 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=54.55

* bit 6, 64 unit legs
xca6 node m6 sky130_fd_pr__cap_mim_m3_2 w=44.08 l=44.08
xpa6 m6 vss mazbal_plate_m4 w=44.08 l=44.08
xr6_0 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_1 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_2 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_3 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_4 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_5 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_6 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_7 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_8 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_9 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_10 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_11 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_12 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_13 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_14 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_15 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_16 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_17 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_18 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_19 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_20 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_21 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_22 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_23 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_24 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_25 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_26 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_27 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_28 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_29 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_30 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_31 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_32 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_33 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_34 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_35 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_36 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_37 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_38 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_39 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_40 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_41 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_42 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_43 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_44 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_45 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_46 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_47 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_48 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_49 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_50 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_51 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_52 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_53 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_54 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_55 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_56 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_57 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_58 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_59 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_60 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_61 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_62 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_63 m6 a6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xcb6 s6 vss sky130_fd_pr__cap_mim_m3_1 w=44.08 l=44.08
* scaled x64
xs6 a6 s6 g6 b6 vddh vss mazbal_switch w=131.2 nf=28 wff=2.41 wsd=0.52 lsd=2.14 wg=0.35 lg=50.95 wb=0.35 lb=10 wdn=0.35 ldn=28.83

* bit 7, 128 unit legs
xca7 node m7 sky130_fd_pr__cap_mim_m3_2 w=62.4 l=62.4
xpa7 m7 vss mazbal_plate_m4 w=62.4 l=62.4
xr7_0 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_1 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_2 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_3 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_4 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_5 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_6 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_7 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_8 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_9 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_10 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_11 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_12 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_13 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_14 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_15 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_16 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_17 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_18 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_19 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_20 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_21 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_22 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_23 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_24 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_25 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_26 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_27 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_28 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_29 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_30 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_31 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_32 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_33 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_34 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_35 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_36 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_37 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_38 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_39 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_40 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_41 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_42 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_43 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_44 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_45 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_46 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_47 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_48 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_49 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_50 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_51 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_52 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_53 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_54 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_55 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_56 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_57 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_58 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_59 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_60 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_61 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_62 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_63 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_64 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_65 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_66 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_67 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_68 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_69 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_70 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_71 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_72 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_73 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_74 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_75 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_76 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_77 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_78 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_79 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_80 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_81 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_82 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_83 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_84 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_85 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_86 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_87 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_88 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_89 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_90 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_91 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_92 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_93 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_94 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_95 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_96 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_97 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_98 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_99 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_100 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_101 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_102 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_103 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_104 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_105 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_106 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_107 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_108 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_109 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_110 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_111 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_112 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_113 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_114 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_115 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_116 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_117 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_118 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_119 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_120 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_121 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_122 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_123 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_124 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_125 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_126 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xr7_127 m7 a7 sky130_fd_pr__res_generic_po w=0.4 l=44.7
xcb7 s7 vss sky130_fd_pr__cap_mim_m3_1 w=62.4 l=62.4
* trimmed from 262.4 for the carry into this bit through the drivers, so ron is 0.26 of these legs
xs7 a7 s7 g7 b7 vddh vss mazbal_switch w=245.5 nf=50 wff=3.47 wsd=1.18 lsd=2.43 wg=0.35 lg=26.47 wb=0.35 lb=10 wdn=0.35 ldn=15.8

* estimated routing load
cwnode node vss 10f
.ends mazbal_rbank
