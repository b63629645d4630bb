* deck that produces a nan node voltage
v1 a 0 dc -1
b1 b 0 v=sqrt(v(a))
r1 b 0 1k
.end
