* slicer behavioural twin
.subckt slicer inp inn ck t0 t1 t2 t3 t4 t5 outp outn vdd vss mm_inp=0 mm_inn=0 mm_nlatchp=0 mm_nlatchn=0 mm_platchp=0 mm_platchn=0
Bck k vss V = 0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/0.02))

* threshold from the offset-binary trim, 1.5 mV a code
Bthr thr vss V = 1.5m*(0.5*(1+tanh((v(t0,vss)-0.5*v(vdd,vss))/0.02)) + 2*0.5*(1+tanh((v(t1,vss)-0.5*v(vdd,vss))/0.02)) + 4*0.5*(1+tanh((v(t2,vss)-0.5*v(vdd,vss))/0.02)) + 8*0.5*(1+tanh((v(t3,vss)-0.5*v(vdd,vss))/0.02)) + 16*0.5*(1+tanh((v(t4,vss)-0.5*v(vdd,vss))/0.02)) + 32*0.5*(1+tanh((v(t5,vss)-0.5*v(vdd,vss))/0.02)) - 32)

* track while ck low, hold while high
Bh h vss I = -(v(inp,inn)-v(thr)-v(h))*(1-v(k))*2m
Ch h vss 2f
Rleakh h vss 1g

* both outputs high in precharge, one falls after ck rises
Bp xp vss V = v(vdd,vss)*(1-v(k)*0.5*(1-tanh(v(h)/1m)))
Bn xn vss V = v(vdd,vss)*(1-v(k)*0.5*(1+tanh(v(h)/1m)))
Rp xp outp 1k
Rn xn outn 1k
Cp outp vss 8f
Cn outn vss 8f
.ends slicer
