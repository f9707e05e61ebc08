* div2 behavioural twin
.subckt div2 ckp ckn rstb q qb vdd vss
* smooth clock and reset gates
Bck ck vss V = 0.5*(1+tanh((v(ckp)-v(ckn))/0.02))
Brs run vss V = 0.5*(1+tanh((v(rstb,vss)-0.5*v(vdd,vss))/0.02))

* master takes the inverted slave while ckp low, slave takes the master while high
Bm m vss I = -(v(vdd,vss)*0.5*(1-tanh((v(s)-0.5*v(vdd,vss))/0.02))-v(m))*(1-v(ck))*2m*v(run) + v(m)*(1-v(run))*2m
Cm m vss 2f
Rleakm m vss 1g
Bs s vss I = -(v(vdd,vss)*0.5*(1+tanh((v(m)-0.5*v(vdd,vss))/0.02))-v(s))*v(ck)*2m + v(s)*(1-v(run))*2m
Cs s vss 2f
Rleaks s vss 1g

* outputs with 5 ps pole
Bq xq vss V = v(vdd,vss)*0.5*(1+tanh((v(s)-0.5*v(vdd,vss))/0.02))
Bqb xqb vss V = v(vdd,vss)*0.5*(1-tanh((v(s)-0.5*v(vdd,vss))/0.02))
Rq xq q 1k
Rqb xqb qb 1k
Cq q vss 5f
Cqb qb vss 5f
.ends div2
