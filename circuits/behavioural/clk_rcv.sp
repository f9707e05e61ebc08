* clk_rcv behavioural twin
.subckt clk_rcv inp inn outp outn vdd vss mm_inp_n=0 mm_inp_p=0 mm_inn_n=0 mm_inn_p=0
* limiting comparator, 6 ps output pole
Bp xp vss V = v(vdd,vss)*0.5*(1+tanh((v(inp)-v(inn))/0.02))
Bn xn vss V = v(vdd,vss)*0.5*(1-tanh((v(inp)-v(inn))/0.02))
Rp xp outp 1k
Rn xn outn 1k
Cp outp vss 6f
Cn outn vss 6f
.ends clk_rcv
