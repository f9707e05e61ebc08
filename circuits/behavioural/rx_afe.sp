* rx_afe behavioural twin
.subckt rx_afe inp inn outp outn cal vdd vss mm_sinkp=0 mm_sinkn=0 mm_sourcep=0 mm_sourcen=0
* AC coupling onto a 0.45 V bias, tau 5 ns
Bbias bias vss V = 0.45
Ccp inp xp 200f
Ccn inn xn 200f
Rbp xp bias 25k
Rbn xn bias 25k

* calibration short after the couplings
Bcal xp xn I = (v(xp)-v(xn))*1m*0.5*(1+tanh((v(cal,vss)-0.5*v(vdd,vss))/0.02))

* unity-gain buffer, 25 GHz pole
Bp yp vss V = v(xp)
Bn yn vss V = v(xn)
Rp yp outp 1k
Rn yn outn 1k
Cp outp vss 6.4f
Cn outn vss 6.4f
.ends rx_afe
