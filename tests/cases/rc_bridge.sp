* rc bridge with a closed-form null
.param c1=1p c2=2p ra=50 rb=25 cb=0.1p rs=50 gain=4
vtx txs 0 dc 0 ac 1
rtx txs tx {rs}
c1 tx ant {c1}
c2 tx bal {c2}
ra ant antsrc {ra}
vant antsrc 0 dc 0 ac 0
rb bal 0 {rb}
cb bal 0 {cb}
erx rxout 0 ant bal {gain}
rrx rxout 0 1k
.end
