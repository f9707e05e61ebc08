* sr_latch behavioural twin
.subckt sr_latch s r q qb vdd vss
* set on s low, reset on r low
Bsl sl vss V = 0.5*(1-tanh((v(s,vss)-0.5*v(vdd,vss))/0.02))
Brl rl vss V = 0.5*(1-tanh((v(r,vss)-0.5*v(vdd,vss))/0.02))
Bm m vss I = -(v(vdd,vss)-v(m))*v(sl)*2m + v(m)*v(rl)*2m
Cm m vss 2f
Rleakm m vss 1g

* outputs with 4 ps pole
Bq xq vss V = v(m)
Bqb xqb vss V = v(vdd,vss)-v(m)
Rq xq q 1k
Rqb xqb qb 1k
Cq q vss 4f
Cqb qb vss 4f
.ends sr_latch
