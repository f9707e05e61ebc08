* tx_drv behavioural twin
.subckt tx_drv d idle outp outn vdd vss
* complementary outputs, both low in idle, 85 ohm source
Bdata x vss V = 0.5*(1+tanh((v(d,vss)-0.5*v(vdd,vss))/0.02))
Bact a vss V = 0.5*(1-tanh((v(idle,vss)-0.5*v(vdd,vss))/0.02))
Bp xp vss V = v(vdd,vss)*v(x)*v(a)
Bn xn vss V = v(vdd,vss)*(1-v(x))*v(a)
Rp xp outp 85
Rn xn outn 85
Cp outp vss 20f
Cn outn vss 20f
.ends tx_drv
