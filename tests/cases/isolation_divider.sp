* resistive stand-in for the core: tx through 1 kohm, antenna through 100 ohm, 1 kohm load; isolation 20 dB
vtx txs 0 dc 0 ac 1
rtx txs rxout 1k
vant antsrc 0 dc 0 ac 0
rant antsrc rxout 100
rload rxout 0 1k
