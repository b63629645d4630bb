* mazbal trim bench top
.include ${header}
.include ${netlist}
.include ${core}
.include ${fixtures}
.include ${mixer}

* supplies behind their bond wires, ground on the paddle
vvdd vdd_board 0 dc ${vdd}
xvddpin vdd vdd_board 0 supply_pin
vvddh vddh_board 0 dc ${vddh}
xvddhpin vddh vddh_board 0 supply_pin
iiref vdd iref dc 100u

* core
xcore tx ant rxout vdet vdetref iref ${code_pins} vdd vddh 0 mazbal_core

* tx source, 50 ohm, ac for the reads and sine for the transient
vtx txs 0 dc 0 ac 1 sin(0 ${tx_amplitude} ${frequency})
rtx txs tx 50

* antenna network and termination, with a source behind it for the antenna excitation
xport ant port antenna_network
${antenna_lines}
vant antsrc 0 dc 0 ac 0

* receiver load
xmix rxout vdd 0 mixer_load

* code pins through 1k
${code_lines}

* current into the sample's own detector gate, swept for its dc transfer and held at zero otherwise
igate 0 xcore.xdet.gate dc 0
.end
