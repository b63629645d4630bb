* lossy capacitive bridge for the tx insertion loss, balanced at every k
.param freq=2.45e9
.param rant=50
.param qc=28
.param k=1
.param omega={2*3.141592653589793*freq}
.param cnom={1/(omega*rant)}
.param lshunt={1/(omega*omega*cnom)}
.param cone={2*cnom/(1+k)}
.param ctwo={k*cone}
.param rloss1={1/(omega*cone*qc)}
.param rloss2={1/(omega*ctwo*qc)}
.param rbalance={rant/k}
vtx txs 0 dc 0 ac 1
rtx txs tx 50
lext tx 0 {lshunt}
c1 tx n1 {cone}
rc1 n1 port {rloss1}
rant port 0 {rant}
c2 tx n2 {ctwo}
rc2 n2 bal {rloss2}
rbal bal 0 {rbalance}
.end
