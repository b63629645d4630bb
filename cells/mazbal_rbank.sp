.include mazbal_switch.sp

.subckt mazbal_rbank node g0 g1 g2 g3 g4 g5 g6 g7 b0 b1 b2 b3 b4 b5 b6 b7 vddh vss

* fixed part, a weak dc path only, because the off legs' bias feeds already give about 3 ms
xrf node vss sky130_fd_pr__res_generic_po w=0.4 l=80

* bit 0, 1 unit leg
* one unit leg is a 6.3 kohm poly (trimmed on the bank bench to the 94 us lsb) in series with the
* mim-switch-mim element; every unit keeps its own poly, and a bit group shares one mim on each side
* mims at 0.2 of the leg's resistance, so they and their plates are half of what 0.1 would take
* the node-side mim has its bottom plate on the switch side, the vss-side mim on vss
xr0_0 node n0 sky130_fd_pr__res_generic_po w=0.4 l=36.3
xca0 n0 a0 sky130_fd_pr__cap_mim_m3_1 w=6.03 l=6.03
xpa0 a0 vss mazbal_plate w=6.03 l=6.03
xcb0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=6.03 l=6.03
* 2.05 um per unit keeps ron at 0.25 of the leg, so an on stack takes a quarter of the +10 dBm swing
* this single finger is 3 um because a narrow device loses step to its threshold shift
* source-drain feeds settle in 8 ns, because an off leg loses about its mim over that time constant
xs0 a0 s0 g0 b0 vddh vss mazbal_switch w=3 nf=1 wff=1 wsd=0.35 lsd=103.75 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 1, 2 unit legs
xr1_0 node n1 sky130_fd_pr__res_generic_po w=0.4 l=40.4
xr1_1 node n1 sky130_fd_pr__res_generic_po w=0.4 l=40.4
xca1 n1 a1 sky130_fd_pr__cap_mim_m3_1 w=8.59 l=8.59
xpa1 a1 vss mazbal_plate w=8.59 l=8.59
xcb1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=8.59 l=8.59
* 4.6 um for the same reason
xs1 a1 s1 g1 b1 vddh vss mazbal_switch w=4.6 nf=1 wff=1 wsd=0.35 lsd=52.72 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 2, 4 unit legs
xr2_0 node n2 sky130_fd_pr__res_generic_po w=0.4 l=42.9
xr2_1 node n2 sky130_fd_pr__res_generic_po w=0.4 l=42.9
xr2_2 node n2 sky130_fd_pr__res_generic_po w=0.4 l=42.9
xr2_3 node n2 sky130_fd_pr__res_generic_po w=0.4 l=42.9
xca2 n2 a2 sky130_fd_pr__cap_mim_m3_1 w=12.21 l=12.21
xpa2 a2 vss mazbal_plate w=12.21 l=12.21
xcb2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=12.21 l=12.21
* scaled x4
xs2 a2 s2 g2 b2 vddh vss mazbal_switch w=8.2 nf=2 wff=1 wsd=0.35 lsd=26.22 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 3, 8 unit legs
xr3_0 node n3 sky130_fd_pr__res_generic_po w=0.4 l=43.95
xr3_1 node n3 sky130_fd_pr__res_generic_po w=0.4 l=43.95
xr3_2 node n3 sky130_fd_pr__res_generic_po w=0.4 l=43.95
xr3_3 node n3 sky130_fd_pr__res_generic_po w=0.4 l=43.95
xr3_4 node n3 sky130_fd_pr__res_generic_po w=0.4 l=43.95
xr3_5 node n3 sky130_fd_pr__res_generic_po w=0.4 l=43.95
xr3_6 node n3 sky130_fd_pr__res_generic_po w=0.4 l=43.95
xr3_7 node n3 sky130_fd_pr__res_generic_po w=0.4 l=43.95
xca3 n3 a3 sky130_fd_pr__cap_mim_m3_1 w=17.33 l=17.33
xpa3 a3 vss mazbal_plate w=17.33 l=17.33
xcb3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=17.33 l=17.33
* scaled x8
xs3 a3 s3 g3 b3 vddh vss mazbal_switch w=16.4 nf=4 wff=1 wsd=0.35 lsd=12.7 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 4, 16 unit legs
xr4_0 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_1 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_2 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_3 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_4 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_5 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_6 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_7 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_8 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_9 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_10 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_11 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_12 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_13 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_14 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xr4_15 node n4 sky130_fd_pr__res_generic_po w=0.4 l=44.6
xca4 n4 a4 sky130_fd_pr__cap_mim_m3_1 w=24.58 l=24.58
xpa4 a4 vss mazbal_plate w=24.58 l=24.58
xcb4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=24.58 l=24.58
* scaled x16
xs4 a4 s4 g4 b4 vddh vss mazbal_switch w=32.8 nf=8 wff=1.13 wsd=0.35 lsd=5.88 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 5, 32 unit legs
xr5_0 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_1 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_2 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_3 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_4 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_5 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_6 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_7 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_8 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_9 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_10 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_11 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_12 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_13 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_14 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_15 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_16 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_17 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_18 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_19 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_20 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_21 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_22 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_23 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_24 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_25 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_26 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_27 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_28 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_29 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_30 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xr5_31 node n5 sky130_fd_pr__res_generic_po w=0.4 l=45
xca5 n5 a5 sky130_fd_pr__cap_mim_m3_1 w=34.82 l=34.82
xpa5 a5 vss mazbal_plate w=34.82 l=34.82
xcb5 s5 vss sky130_fd_pr__cap_mim_m3_1 w=34.82 l=34.82
* scaled x32
xs5 a5 s5 g5 b5 vddh vss mazbal_switch w=65.6 nf=14 wff=1.66 wsd=0.35 lsd=2.45 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=54.55

* bit 6, 64 unit legs
xr6_0 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_1 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_2 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_3 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_4 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_5 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_6 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_7 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_8 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_9 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_10 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_11 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_12 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_13 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_14 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_15 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_16 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_17 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_18 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_19 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_20 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_21 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_22 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_23 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_24 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_25 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_26 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_27 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_28 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_29 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_30 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_31 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_32 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_33 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_34 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_35 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_36 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_37 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_38 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_39 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_40 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_41 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_42 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_43 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_44 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_45 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_46 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_47 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_48 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_49 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_50 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_51 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_52 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_53 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_54 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_55 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_56 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_57 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_58 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_59 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_60 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_61 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_62 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xr6_63 node n6 sky130_fd_pr__res_generic_po w=0.4 l=45.3
xca6 n6 a6 sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3
xpa6 a6 vss mazbal_plate w=49.3 l=49.3
xcb6 s6 vss sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3
* scaled x64
xs6 a6 s6 g6 b6 vddh vss mazbal_switch w=131.2 nf=28 wff=2.41 wsd=0.79 lsd=2.73 wg=0.35 lg=50.95 wb=0.35 lb=10 wdn=0.35 ldn=28.83

* bit 7, 128 unit legs
xr7_0 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_1 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_2 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_3 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_4 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_5 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_6 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_7 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_8 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_9 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_10 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_11 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_12 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_13 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_14 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_15 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_16 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_17 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_18 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_19 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_20 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_21 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_22 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_23 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_24 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_25 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_26 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_27 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_28 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_29 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_30 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_31 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_32 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_33 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_34 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_35 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_36 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_37 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_38 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_39 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_40 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_41 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_42 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_43 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_44 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_45 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_46 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_47 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_48 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_49 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_50 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_51 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_52 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_53 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_54 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_55 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_56 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_57 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_58 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_59 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_60 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_61 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_62 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_63 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_64 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_65 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_66 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_67 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_68 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_69 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_70 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_71 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_72 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_73 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_74 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_75 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_76 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_77 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_78 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_79 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_80 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_81 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_82 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_83 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_84 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_85 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_86 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_87 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_88 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_89 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_90 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_91 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_92 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_93 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_94 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_95 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_96 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_97 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_98 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_99 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_100 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_101 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_102 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_103 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_104 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_105 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_106 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_107 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_108 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_109 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_110 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_111 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_112 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_113 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_114 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_115 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_116 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_117 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_118 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_119 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_120 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_121 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_122 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_123 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_124 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_125 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_126 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xr7_127 node n7 sky130_fd_pr__res_generic_po w=0.4 l=44.8
xca7 n7 a7 sky130_fd_pr__cap_mim_m3_1 w=69.79 l=69.79
xpa7 a7 vss mazbal_plate w=69.79 l=69.79
xcb7 s7 vss sky130_fd_pr__cap_mim_m3_1 w=69.79 l=69.79
* trimmed from 262.4 for the carry into this bit through the drivers, so ron is 0.26 of these legs
xs7 a7 s7 g7 b7 vddh vss mazbal_switch w=245.5 nf=50 wff=3.47 wsd=1.77 lsd=3.13 wg=0.35 lg=26.47 wb=0.35 lb=10 wdn=0.35 ldn=15.8

* estimated routing load
cwnode node vss 10f
.ends mazbal_rbank
