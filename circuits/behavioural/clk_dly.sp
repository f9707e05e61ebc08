* clk_dly behavioural twin
.subckt clk_dly inp inn outp outn c0 c1 c2 c3 c4 c5 vreg vdd vss
* fixed 20 ps, then 2 ps per code in binary sections
Bx0 x0 vss V = v(inp,inn)
Rs0 x0 a0 50
T0 a0 vss b0 vss z0=50 td=20p
Rl0 b0 vss 50
By0 y0 vss V = 2*v(b0)

* section 0: 2 ps when c0 is high
Rs1 y0 a1 50
T1 a1 vss b1 vss z0=50 td=2p
Rl1 b1 vss 50
Bsel1 s1 vss V = 0.5*(1+tanh((v(c0,vss)-0.5*v(vdd,vss))/0.02))
By1 y1 vss V = v(s1)*2*v(b1) + (1-v(s1))*v(y0)

* section 1: 4 ps when c1 is high
Rs2 y1 a2 50
T2 a2 vss b2 vss z0=50 td=4p
Rl2 b2 vss 50
Bsel2 s2 vss V = 0.5*(1+tanh((v(c1,vss)-0.5*v(vdd,vss))/0.02))
By2 y2 vss V = v(s2)*2*v(b2) + (1-v(s2))*v(y1)

* section 2: 8 ps when c2 is high
Rs3 y2 a3 50
T3 a3 vss b3 vss z0=50 td=8p
Rl3 b3 vss 50
Bsel3 s3 vss V = 0.5*(1+tanh((v(c2,vss)-0.5*v(vdd,vss))/0.02))
By3 y3 vss V = v(s3)*2*v(b3) + (1-v(s3))*v(y2)

* section 3: 16 ps when c3 is high
Rs4 y3 a4 50
T4 a4 vss b4 vss z0=50 td=16p
Rl4 b4 vss 50
Bsel4 s4 vss V = 0.5*(1+tanh((v(c3,vss)-0.5*v(vdd,vss))/0.02))
By4 y4 vss V = v(s4)*2*v(b4) + (1-v(s4))*v(y3)

* section 4: 32 ps when c4 is high
Rs5 y4 a5 50
T5 a5 vss b5 vss z0=50 td=32p
Rl5 b5 vss 50
Bsel5 s5 vss V = 0.5*(1+tanh((v(c4,vss)-0.5*v(vdd,vss))/0.02))
By5 y5 vss V = v(s5)*2*v(b5) + (1-v(s5))*v(y4)

* section 5: 64 ps when c5 is high
Rs6 y5 a6 50
T6 a6 vss b6 vss z0=50 td=64p
Rl6 b6 vss 50
Bsel6 s6 vss V = 0.5*(1+tanh((v(c5,vss)-0.5*v(vdd,vss))/0.02))
By6 y6 vss V = v(s6)*2*v(b6) + (1-v(s6))*v(y5)

* limiting outputs, 5 ps pole
Bp xp vss V = v(vdd,vss)*0.5*(1+tanh(v(y6)/0.02))
Bn xn vss V = v(vdd,vss)*0.5*(1-tanh(v(y6)/0.02))
Rp xp outp 1k
Rn xn outn 1k
Cp outp vss 5f
Cn outn vss 5f
.ends clk_dly
