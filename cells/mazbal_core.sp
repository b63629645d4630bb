.subckt mazbal_core tx ant rxout vdet vdetref iref c1code0 c1code1 c1code2 c1code3 c2code0 c2code1 c2code2 c2code3 rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 rcode6 rcode7 ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 vdd vddh vss

* tx shunt inductor, q 10
* 1.5 nh rather than the ideal-bridge 2.85 nh, because the switch and wire parasitics add
* capacitance at tx and the antenna trim capacitor loads ant; this keeps the k = 0.5 gain near 1 db
ltx tx tx_loss 1.5n
rtx_loss tx_loss vss 2.31

* capacitive bridge
xbridge tx ant bal c1g0 c1g1 c1g2 c1g3 c1b0 c1b1 c1b2 c1b3 c2g0 c2g1 c2g2 c2g3 c2b0 c2b1 c2b2 c2b3 vddh vss mazbal_bridge

* balance network
* the series inductor lets the c bank cancel the bond wire's inductive admittance
lbal bal bal_loss 1.5n
rbal_loss bal_loss bank 2.31
xrbank bank rg0 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vddh vss mazbal_rbank
xcbank bank cg0 cg1 cg2 cg3 cg4 cg5 cg6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vddh vss mazbal_cbank

* antenna trim capacitor, about 0.76 pf
* the balance network and the bridge's bal side carry a fixed floor that the matched antenna at
* k = 0.5 asks to go below; loading ant lifts every needed c code instead
* its bottom plate is on vss, so the plate costs nothing
xcant ant vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4

* balun, 1:1, k 0.9
* 6.4 ohm in each winding gives the 0.8 dB minimum loss of the lumped model
lprimary ant primary_loss 5n
rprimary_loss primary_loss bal 6.4
lsecondary lna_in secondary_loss 5n
rsecondary_loss secondary_loss vss 6.4
kbalun lprimary lsecondary 0.9

* receiver
xlna lna_in rxout iref vdd vss mazbal_lna
xdet rxout vdet vdetref iref vdd vss mazbal_detector

* estimated wire load, lna to detector and mixer
cwire_rx rxout vss 10f

* c1code drivers
xdrv_c1_0 c1code0 c1g0 c1b0 vdd vddh vss mazbal_driver
xdrv_c1_1 c1code1 c1g1 c1b1 vdd vddh vss mazbal_driver
xdrv_c1_2 c1code2 c1g2 c1b2 vdd vddh vss mazbal_driver
xdrv_c1_3 c1code3 c1g3 c1b3 vdd vddh vss mazbal_driver

* c2code drivers
xdrv_c2_0 c2code0 c2g0 c2b0 vdd vddh vss mazbal_driver
xdrv_c2_1 c2code1 c2g1 c2b1 vdd vddh vss mazbal_driver
xdrv_c2_2 c2code2 c2g2 c2b2 vdd vddh vss mazbal_driver
xdrv_c2_3 c2code3 c2g3 c2b3 vdd vddh vss mazbal_driver

* rcode drivers
xdrv_r_0 rcode0 rg0 rb0 vdd vddh vss mazbal_driver
xdrv_r_1 rcode1 rg1 rb1 vdd vddh vss mazbal_driver
xdrv_r_2 rcode2 rg2 rb2 vdd vddh vss mazbal_driver
xdrv_r_3 rcode3 rg3 rb3 vdd vddh vss mazbal_driver
xdrv_r_4 rcode4 rg4 rb4 vdd vddh vss mazbal_driver
xdrv_r_5 rcode5 rg5 rb5 vdd vddh vss mazbal_driver
xdrv_r_6 rcode6 rg6 rb6 vdd vddh vss mazbal_driver
xdrv_r_7 rcode7 rg7 rb7 vdd vddh vss mazbal_driver

* ccode drivers
xdrv_c_0 ccode0 cg0 cb0 vdd vddh vss mazbal_driver
xdrv_c_1 ccode1 cg1 cb1 vdd vddh vss mazbal_driver
xdrv_c_2 ccode2 cg2 cb2 vdd vddh vss mazbal_driver
xdrv_c_3 ccode3 cg3 cb3 vdd vddh vss mazbal_driver
xdrv_c_4 ccode4 cg4 cb4 vdd vddh vss mazbal_driver
xdrv_c_5 ccode5 cg5 cb5 vdd vddh vss mazbal_driver
xdrv_c_6 ccode6 cg6 cb6 vdd vddh vss mazbal_driver

.ends mazbal_core
