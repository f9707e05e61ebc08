* clk_fwd behavioural twin
.subckt clk_fwd inp inn d0 d1 d2 d3 d4 outp outn vdd vss mm_inp_n=0 mm_inp_p=0 mm_inn_n=0 mm_inn_p=0
* trim code less 16, from the bit levels
Bcode code vss V = 0.5*(1+tanh((v(d0,vss)-v(vdd,vss)/2)/0.02)) + (1+tanh((v(d1,vss)-v(vdd,vss)/2)/0.02))
+ + 2*(1+tanh((v(d2,vss)-v(vdd,vss)/2)/0.02)) + 4*(1+tanh((v(d3,vss)-v(vdd,vss)/2)/0.02))
+ + 8*(1+tanh((v(d4,vss)-v(vdd,vss)/2)/0.02)) - 16
* limiting comparator with 1.68 mV of input offset a code, 6 ps output pole
Bp xp vss V = v(vdd,vss)*0.5*(1+tanh((v(inp)-v(inn)+1.68m*v(code))/0.005))
Bn xn vss V = v(vdd,vss)*0.5*(1-tanh((v(inp)-v(inn)+1.68m*v(code))/0.005))
Rp xp outp 1k
Rn xn outn 1k
Cp outp vss 6f
Cn outn vss 6f
Rcode code vss 1meg
.ends clk_fwd
