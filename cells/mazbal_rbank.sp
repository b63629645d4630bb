.include mazbal_switch.sp

* one unit leg, 6.3 kohm poly (trimmed on the bank bench to the 94 us lsb) in series with the mim-switch-mim element
.subckt mazbal_rbank_leg node a b vss
xr node n sky130_fd_pr__res_generic_po w=0.4 l=45
* 153 fF each keeps the two mims at 0.10 of the 8.5 kohm leg, because an on leg's susceptance
* adds to the c floor at the high r codes that vswr_90 needs
xca n a sky130_fd_pr__cap_mim_m3_1 w=8.59 l=8.59
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=8.59 l=8.59
.ends mazbal_rbank_leg

.subckt mazbal_rbank node g0 g1 g2 g3 g4 g5 g6 g7 b0 b1 b2 b3 b4 b5 b6 b7 vddh vss

* fixed part, a weak dc path only, because the off legs' bias feeds already give about 3 ms
xrf node vss sky130_fd_pr__res_generic_po w=0.4 l=80

* bit 0, 1 unit leg
xl0_0 node a0 s0 vss mazbal_rbank_leg
* 2.05 um per unit keeps ron at 0.25 of the leg, so an on stack takes a quarter of the +10 dBm swing
* this single finger is 3 um because a narrow device loses step to its threshold shift
* source-drain feeds settle in 8 ns, because an off leg loses about its mim over that time constant
xs0 a0 s0 g0 b0 vddh vss mazbal_switch w=3 nf=1 wff=1 wsd=0.35 lsd=53.86 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 1, 2 unit legs
xl1_0 node a1 s1 vss mazbal_rbank_leg
xl1_1 node a1 s1 vss mazbal_rbank_leg
* 4.6 um for the same reason
xs1 a1 s1 g1 b1 vddh vss mazbal_switch w=4.6 nf=1 wff=1 wsd=0.35 lsd=26.74 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 2, 4 unit legs
xl2_0 node a2 s2 vss mazbal_rbank_leg
xl2_1 node a2 s2 vss mazbal_rbank_leg
xl2_2 node a2 s2 vss mazbal_rbank_leg
xl2_3 node a2 s2 vss mazbal_rbank_leg
* scaled x4
xs2 a2 s2 g2 b2 vddh vss mazbal_switch w=8.2 nf=2 wff=1 wsd=0.35 lsd=12.95 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 3, 8 unit legs
xl3_0 node a3 s3 vss mazbal_rbank_leg
xl3_1 node a3 s3 vss mazbal_rbank_leg
xl3_2 node a3 s3 vss mazbal_rbank_leg
xl3_3 node a3 s3 vss mazbal_rbank_leg
xl3_4 node a3 s3 vss mazbal_rbank_leg
xl3_5 node a3 s3 vss mazbal_rbank_leg
xl3_6 node a3 s3 vss mazbal_rbank_leg
xl3_7 node a3 s3 vss mazbal_rbank_leg
* scaled x8
xs3 a3 s3 g3 b3 vddh vss mazbal_switch w=16.4 nf=4 wff=1 wsd=0.35 lsd=6 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 4, 16 unit legs
xl4_0 node a4 s4 vss mazbal_rbank_leg
xl4_1 node a4 s4 vss mazbal_rbank_leg
xl4_2 node a4 s4 vss mazbal_rbank_leg
xl4_3 node a4 s4 vss mazbal_rbank_leg
xl4_4 node a4 s4 vss mazbal_rbank_leg
xl4_5 node a4 s4 vss mazbal_rbank_leg
xl4_6 node a4 s4 vss mazbal_rbank_leg
xl4_7 node a4 s4 vss mazbal_rbank_leg
xl4_8 node a4 s4 vss mazbal_rbank_leg
xl4_9 node a4 s4 vss mazbal_rbank_leg
xl4_10 node a4 s4 vss mazbal_rbank_leg
xl4_11 node a4 s4 vss mazbal_rbank_leg
xl4_12 node a4 s4 vss mazbal_rbank_leg
xl4_13 node a4 s4 vss mazbal_rbank_leg
xl4_14 node a4 s4 vss mazbal_rbank_leg
xl4_15 node a4 s4 vss mazbal_rbank_leg
* scaled x16
xs4 a4 s4 g4 b4 vddh vss mazbal_switch w=32.8 nf=8 wff=1.13 wsd=0.35 lsd=2.51 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=71.17

* bit 5, 32 unit legs
xl5_0 node a5 s5 vss mazbal_rbank_leg
xl5_1 node a5 s5 vss mazbal_rbank_leg
xl5_2 node a5 s5 vss mazbal_rbank_leg
xl5_3 node a5 s5 vss mazbal_rbank_leg
xl5_4 node a5 s5 vss mazbal_rbank_leg
xl5_5 node a5 s5 vss mazbal_rbank_leg
xl5_6 node a5 s5 vss mazbal_rbank_leg
xl5_7 node a5 s5 vss mazbal_rbank_leg
xl5_8 node a5 s5 vss mazbal_rbank_leg
xl5_9 node a5 s5 vss mazbal_rbank_leg
xl5_10 node a5 s5 vss mazbal_rbank_leg
xl5_11 node a5 s5 vss mazbal_rbank_leg
xl5_12 node a5 s5 vss mazbal_rbank_leg
xl5_13 node a5 s5 vss mazbal_rbank_leg
xl5_14 node a5 s5 vss mazbal_rbank_leg
xl5_15 node a5 s5 vss mazbal_rbank_leg
xl5_16 node a5 s5 vss mazbal_rbank_leg
xl5_17 node a5 s5 vss mazbal_rbank_leg
xl5_18 node a5 s5 vss mazbal_rbank_leg
xl5_19 node a5 s5 vss mazbal_rbank_leg
xl5_20 node a5 s5 vss mazbal_rbank_leg
xl5_21 node a5 s5 vss mazbal_rbank_leg
xl5_22 node a5 s5 vss mazbal_rbank_leg
xl5_23 node a5 s5 vss mazbal_rbank_leg
xl5_24 node a5 s5 vss mazbal_rbank_leg
xl5_25 node a5 s5 vss mazbal_rbank_leg
xl5_26 node a5 s5 vss mazbal_rbank_leg
xl5_27 node a5 s5 vss mazbal_rbank_leg
xl5_28 node a5 s5 vss mazbal_rbank_leg
xl5_29 node a5 s5 vss mazbal_rbank_leg
xl5_30 node a5 s5 vss mazbal_rbank_leg
xl5_31 node a5 s5 vss mazbal_rbank_leg
* scaled x32
xs5 a5 s5 g5 b5 vddh vss mazbal_switch w=65.6 nf=14 wff=1.66 wsd=0.79 lsd=2.85 wg=0.35 lg=71.17 wb=0.35 lb=10 wdn=0.35 ldn=54.55

* bit 6, 64 unit legs
xl6_0 node a6 s6 vss mazbal_rbank_leg
xl6_1 node a6 s6 vss mazbal_rbank_leg
xl6_2 node a6 s6 vss mazbal_rbank_leg
xl6_3 node a6 s6 vss mazbal_rbank_leg
xl6_4 node a6 s6 vss mazbal_rbank_leg
xl6_5 node a6 s6 vss mazbal_rbank_leg
xl6_6 node a6 s6 vss mazbal_rbank_leg
xl6_7 node a6 s6 vss mazbal_rbank_leg
xl6_8 node a6 s6 vss mazbal_rbank_leg
xl6_9 node a6 s6 vss mazbal_rbank_leg
xl6_10 node a6 s6 vss mazbal_rbank_leg
xl6_11 node a6 s6 vss mazbal_rbank_leg
xl6_12 node a6 s6 vss mazbal_rbank_leg
xl6_13 node a6 s6 vss mazbal_rbank_leg
xl6_14 node a6 s6 vss mazbal_rbank_leg
xl6_15 node a6 s6 vss mazbal_rbank_leg
xl6_16 node a6 s6 vss mazbal_rbank_leg
xl6_17 node a6 s6 vss mazbal_rbank_leg
xl6_18 node a6 s6 vss mazbal_rbank_leg
xl6_19 node a6 s6 vss mazbal_rbank_leg
xl6_20 node a6 s6 vss mazbal_rbank_leg
xl6_21 node a6 s6 vss mazbal_rbank_leg
xl6_22 node a6 s6 vss mazbal_rbank_leg
xl6_23 node a6 s6 vss mazbal_rbank_leg
xl6_24 node a6 s6 vss mazbal_rbank_leg
xl6_25 node a6 s6 vss mazbal_rbank_leg
xl6_26 node a6 s6 vss mazbal_rbank_leg
xl6_27 node a6 s6 vss mazbal_rbank_leg
xl6_28 node a6 s6 vss mazbal_rbank_leg
xl6_29 node a6 s6 vss mazbal_rbank_leg
xl6_30 node a6 s6 vss mazbal_rbank_leg
xl6_31 node a6 s6 vss mazbal_rbank_leg
xl6_32 node a6 s6 vss mazbal_rbank_leg
xl6_33 node a6 s6 vss mazbal_rbank_leg
xl6_34 node a6 s6 vss mazbal_rbank_leg
xl6_35 node a6 s6 vss mazbal_rbank_leg
xl6_36 node a6 s6 vss mazbal_rbank_leg
xl6_37 node a6 s6 vss mazbal_rbank_leg
xl6_38 node a6 s6 vss mazbal_rbank_leg
xl6_39 node a6 s6 vss mazbal_rbank_leg
xl6_40 node a6 s6 vss mazbal_rbank_leg
xl6_41 node a6 s6 vss mazbal_rbank_leg
xl6_42 node a6 s6 vss mazbal_rbank_leg
xl6_43 node a6 s6 vss mazbal_rbank_leg
xl6_44 node a6 s6 vss mazbal_rbank_leg
xl6_45 node a6 s6 vss mazbal_rbank_leg
xl6_46 node a6 s6 vss mazbal_rbank_leg
xl6_47 node a6 s6 vss mazbal_rbank_leg
xl6_48 node a6 s6 vss mazbal_rbank_leg
xl6_49 node a6 s6 vss mazbal_rbank_leg
xl6_50 node a6 s6 vss mazbal_rbank_leg
xl6_51 node a6 s6 vss mazbal_rbank_leg
xl6_52 node a6 s6 vss mazbal_rbank_leg
xl6_53 node a6 s6 vss mazbal_rbank_leg
xl6_54 node a6 s6 vss mazbal_rbank_leg
xl6_55 node a6 s6 vss mazbal_rbank_leg
xl6_56 node a6 s6 vss mazbal_rbank_leg
xl6_57 node a6 s6 vss mazbal_rbank_leg
xl6_58 node a6 s6 vss mazbal_rbank_leg
xl6_59 node a6 s6 vss mazbal_rbank_leg
xl6_60 node a6 s6 vss mazbal_rbank_leg
xl6_61 node a6 s6 vss mazbal_rbank_leg
xl6_62 node a6 s6 vss mazbal_rbank_leg
xl6_63 node a6 s6 vss mazbal_rbank_leg
* scaled x64
xs6 a6 s6 g6 b6 vddh vss mazbal_switch w=131.2 nf=28 wff=2.41 wsd=1.77 lsd=3.22 wg=0.35 lg=50.95 wb=0.35 lb=10 wdn=0.35 ldn=28.83

* bit 7, 128 unit legs
xl7_0 node a7 s7 vss mazbal_rbank_leg
xl7_1 node a7 s7 vss mazbal_rbank_leg
xl7_2 node a7 s7 vss mazbal_rbank_leg
xl7_3 node a7 s7 vss mazbal_rbank_leg
xl7_4 node a7 s7 vss mazbal_rbank_leg
xl7_5 node a7 s7 vss mazbal_rbank_leg
xl7_6 node a7 s7 vss mazbal_rbank_leg
xl7_7 node a7 s7 vss mazbal_rbank_leg
xl7_8 node a7 s7 vss mazbal_rbank_leg
xl7_9 node a7 s7 vss mazbal_rbank_leg
xl7_10 node a7 s7 vss mazbal_rbank_leg
xl7_11 node a7 s7 vss mazbal_rbank_leg
xl7_12 node a7 s7 vss mazbal_rbank_leg
xl7_13 node a7 s7 vss mazbal_rbank_leg
xl7_14 node a7 s7 vss mazbal_rbank_leg
xl7_15 node a7 s7 vss mazbal_rbank_leg
xl7_16 node a7 s7 vss mazbal_rbank_leg
xl7_17 node a7 s7 vss mazbal_rbank_leg
xl7_18 node a7 s7 vss mazbal_rbank_leg
xl7_19 node a7 s7 vss mazbal_rbank_leg
xl7_20 node a7 s7 vss mazbal_rbank_leg
xl7_21 node a7 s7 vss mazbal_rbank_leg
xl7_22 node a7 s7 vss mazbal_rbank_leg
xl7_23 node a7 s7 vss mazbal_rbank_leg
xl7_24 node a7 s7 vss mazbal_rbank_leg
xl7_25 node a7 s7 vss mazbal_rbank_leg
xl7_26 node a7 s7 vss mazbal_rbank_leg
xl7_27 node a7 s7 vss mazbal_rbank_leg
xl7_28 node a7 s7 vss mazbal_rbank_leg
xl7_29 node a7 s7 vss mazbal_rbank_leg
xl7_30 node a7 s7 vss mazbal_rbank_leg
xl7_31 node a7 s7 vss mazbal_rbank_leg
xl7_32 node a7 s7 vss mazbal_rbank_leg
xl7_33 node a7 s7 vss mazbal_rbank_leg
xl7_34 node a7 s7 vss mazbal_rbank_leg
xl7_35 node a7 s7 vss mazbal_rbank_leg
xl7_36 node a7 s7 vss mazbal_rbank_leg
xl7_37 node a7 s7 vss mazbal_rbank_leg
xl7_38 node a7 s7 vss mazbal_rbank_leg
xl7_39 node a7 s7 vss mazbal_rbank_leg
xl7_40 node a7 s7 vss mazbal_rbank_leg
xl7_41 node a7 s7 vss mazbal_rbank_leg
xl7_42 node a7 s7 vss mazbal_rbank_leg
xl7_43 node a7 s7 vss mazbal_rbank_leg
xl7_44 node a7 s7 vss mazbal_rbank_leg
xl7_45 node a7 s7 vss mazbal_rbank_leg
xl7_46 node a7 s7 vss mazbal_rbank_leg
xl7_47 node a7 s7 vss mazbal_rbank_leg
xl7_48 node a7 s7 vss mazbal_rbank_leg
xl7_49 node a7 s7 vss mazbal_rbank_leg
xl7_50 node a7 s7 vss mazbal_rbank_leg
xl7_51 node a7 s7 vss mazbal_rbank_leg
xl7_52 node a7 s7 vss mazbal_rbank_leg
xl7_53 node a7 s7 vss mazbal_rbank_leg
xl7_54 node a7 s7 vss mazbal_rbank_leg
xl7_55 node a7 s7 vss mazbal_rbank_leg
xl7_56 node a7 s7 vss mazbal_rbank_leg
xl7_57 node a7 s7 vss mazbal_rbank_leg
xl7_58 node a7 s7 vss mazbal_rbank_leg
xl7_59 node a7 s7 vss mazbal_rbank_leg
xl7_60 node a7 s7 vss mazbal_rbank_leg
xl7_61 node a7 s7 vss mazbal_rbank_leg
xl7_62 node a7 s7 vss mazbal_rbank_leg
xl7_63 node a7 s7 vss mazbal_rbank_leg
xl7_64 node a7 s7 vss mazbal_rbank_leg
xl7_65 node a7 s7 vss mazbal_rbank_leg
xl7_66 node a7 s7 vss mazbal_rbank_leg
xl7_67 node a7 s7 vss mazbal_rbank_leg
xl7_68 node a7 s7 vss mazbal_rbank_leg
xl7_69 node a7 s7 vss mazbal_rbank_leg
xl7_70 node a7 s7 vss mazbal_rbank_leg
xl7_71 node a7 s7 vss mazbal_rbank_leg
xl7_72 node a7 s7 vss mazbal_rbank_leg
xl7_73 node a7 s7 vss mazbal_rbank_leg
xl7_74 node a7 s7 vss mazbal_rbank_leg
xl7_75 node a7 s7 vss mazbal_rbank_leg
xl7_76 node a7 s7 vss mazbal_rbank_leg
xl7_77 node a7 s7 vss mazbal_rbank_leg
xl7_78 node a7 s7 vss mazbal_rbank_leg
xl7_79 node a7 s7 vss mazbal_rbank_leg
xl7_80 node a7 s7 vss mazbal_rbank_leg
xl7_81 node a7 s7 vss mazbal_rbank_leg
xl7_82 node a7 s7 vss mazbal_rbank_leg
xl7_83 node a7 s7 vss mazbal_rbank_leg
xl7_84 node a7 s7 vss mazbal_rbank_leg
xl7_85 node a7 s7 vss mazbal_rbank_leg
xl7_86 node a7 s7 vss mazbal_rbank_leg
xl7_87 node a7 s7 vss mazbal_rbank_leg
xl7_88 node a7 s7 vss mazbal_rbank_leg
xl7_89 node a7 s7 vss mazbal_rbank_leg
xl7_90 node a7 s7 vss mazbal_rbank_leg
xl7_91 node a7 s7 vss mazbal_rbank_leg
xl7_92 node a7 s7 vss mazbal_rbank_leg
xl7_93 node a7 s7 vss mazbal_rbank_leg
xl7_94 node a7 s7 vss mazbal_rbank_leg
xl7_95 node a7 s7 vss mazbal_rbank_leg
xl7_96 node a7 s7 vss mazbal_rbank_leg
xl7_97 node a7 s7 vss mazbal_rbank_leg
xl7_98 node a7 s7 vss mazbal_rbank_leg
xl7_99 node a7 s7 vss mazbal_rbank_leg
xl7_100 node a7 s7 vss mazbal_rbank_leg
xl7_101 node a7 s7 vss mazbal_rbank_leg
xl7_102 node a7 s7 vss mazbal_rbank_leg
xl7_103 node a7 s7 vss mazbal_rbank_leg
xl7_104 node a7 s7 vss mazbal_rbank_leg
xl7_105 node a7 s7 vss mazbal_rbank_leg
xl7_106 node a7 s7 vss mazbal_rbank_leg
xl7_107 node a7 s7 vss mazbal_rbank_leg
xl7_108 node a7 s7 vss mazbal_rbank_leg
xl7_109 node a7 s7 vss mazbal_rbank_leg
xl7_110 node a7 s7 vss mazbal_rbank_leg
xl7_111 node a7 s7 vss mazbal_rbank_leg
xl7_112 node a7 s7 vss mazbal_rbank_leg
xl7_113 node a7 s7 vss mazbal_rbank_leg
xl7_114 node a7 s7 vss mazbal_rbank_leg
xl7_115 node a7 s7 vss mazbal_rbank_leg
xl7_116 node a7 s7 vss mazbal_rbank_leg
xl7_117 node a7 s7 vss mazbal_rbank_leg
xl7_118 node a7 s7 vss mazbal_rbank_leg
xl7_119 node a7 s7 vss mazbal_rbank_leg
xl7_120 node a7 s7 vss mazbal_rbank_leg
xl7_121 node a7 s7 vss mazbal_rbank_leg
xl7_122 node a7 s7 vss mazbal_rbank_leg
xl7_123 node a7 s7 vss mazbal_rbank_leg
xl7_124 node a7 s7 vss mazbal_rbank_leg
xl7_125 node a7 s7 vss mazbal_rbank_leg
xl7_126 node a7 s7 vss mazbal_rbank_leg
xl7_127 node a7 s7 vss mazbal_rbank_leg
* trimmed from 262.4 for the carry into this bit through the drivers, so ron is 0.26 of these legs
xs7 a7 s7 g7 b7 vddh vss mazbal_switch w=245.5 nf=50 wff=3.47 wsd=2.66 lsd=2.08 wg=0.35 lg=26.47 wb=0.35 lb=10 wdn=0.35 ldn=15.8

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
cwa7 a7 vss 12.8f
cws7 s7 vss 12.8f
.ends mazbal_rbank
