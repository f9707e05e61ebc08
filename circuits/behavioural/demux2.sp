* demux2 behavioural twin
.subckt demux2 d ckp ckn q0 q1 vdd vss
Bck k vss V = 0.5*(1+tanh((v(ckp)-v(ckn))/0.02))
Bd x vss V = v(vdd,vss)*0.5*(1+tanh((v(d,vss)-0.5*v(vdd,vss))/0.02))

* q0 takes the bit held at ckp rising, q1 the bit at ckp falling
Bl l vss I = -(v(x)-v(l))*(1-v(k))*2m
Cl l vss 2f
Rleakl l vss 1g
Bm0 m0 vss I = -(v(l)-v(m0))*v(k)*2m
Cm0 m0 vss 2f
Rleakm0 m0 vss 1g
Bm1 m1 vss I = -(v(x)-v(m1))*v(k)*2m
Cm1 m1 vss 2f
Rleakm1 m1 vss 1g
Bs0 s0 vss I = -(v(m0)-v(s0))*(1-v(k))*2m
Cs0 s0 vss 2f
Rleaks0 s0 vss 1g
Bs1 s1 vss I = -(v(m1)-v(s1))*(1-v(k))*2m
Cs1 s1 vss 2f
Rleaks1 s1 vss 1g

* restored outputs, 4 ps pole
Bq0 x0 vss V = v(vdd,vss)*0.5*(1+tanh((v(s0)-0.5*v(vdd,vss))/0.02))
Bq1 x1 vss V = v(vdd,vss)*0.5*(1+tanh((v(s1)-0.5*v(vdd,vss))/0.02))
Rq0 x0 q0 1k
Rq1 x1 q1 1k
Cq0 q0 vss 4f
Cq1 q1 vss 4f
.ends demux2
