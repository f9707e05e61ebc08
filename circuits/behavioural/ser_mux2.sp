* ser_mux2 behavioural twin
.subckt ser_mux2 d0 d1 ckp ckn q vdd vss
Bck ck vss V = 0.5*(1+tanh((v(ckp)-v(ckn))/0.02))

* d0 held through ckp high, d1 through ckp low
B0 l0 vss I = -(v(vdd,vss)*0.5*(1+tanh((v(d0,vss)-0.5*v(vdd,vss))/0.02))-v(l0))*(1-v(ck))*2m
C0 l0 vss 2f
Rleak0 l0 vss 1g
B1 l1 vss I = -(v(vdd,vss)*0.5*(1+tanh((v(d1,vss)-0.5*v(vdd,vss))/0.02))-v(l1))*v(ck)*2m
C1 l1 vss 2f
Rleak1 l1 vss 1g

* select l0 while ckp high, 5 ps output pole
Bq xq vss V = v(ck)*v(l0)+(1-v(ck))*v(l1)
Rq xq q 1k
Cq q vss 5f
.ends ser_mux2
