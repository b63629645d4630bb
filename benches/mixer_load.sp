* gate load of the passive i/q mixer on rxout
.subckt mixer_load rf vdd vss

* gate bias near threshold, from a res_high_po divider (about 0.53 v, 12 ua)
xrtop vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=120
xrbot bias vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* one device of each pair is driven from rf, its partner is held quiet
xcip rf gip sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqp rf gqp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin gin vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqn gqn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrip bias gip vss sky130_fd_pr__res_high_po w=0.35 l=20
xrin bias gin vss sky130_fd_pr__res_high_po w=0.35 l=20
xrqp bias gqp vss sky130_fd_pr__res_high_po w=0.35 l=20
xrqn bias gqn vss sky130_fd_pr__res_high_po w=0.35 l=20

* switches, 16 um each
xmip bip gip ci vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmin bin gin ci vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmqp bqp gqp cq vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmqn bqn gqn cq vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* common nodes, about 50 ohm to vss
xrci ci vss sky130_fd_pr__res_generic_po w=2 l=2
xrcq cq vss sky130_fd_pr__res_generic_po w=2 l=2

* baseband termination, 200 ohm and 2 pf on each output
xrbip bip vss sky130_fd_pr__res_generic_po w=1 l=4
xrbin bin vss sky130_fd_pr__res_generic_po w=1 l=4
xrbqp bqp vss sky130_fd_pr__res_generic_po w=1 l=4
xrbqn bqn vss sky130_fd_pr__res_generic_po w=1 l=4
xcbip bip vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcbin bin vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcbqp bqp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcbqn bqn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends mixer_load
