* crdw behavioural twin
.subckt crdw dp dn wp wn rp0 rp1 rp2 vdd vss
* source resistance and series capacitors
Rsp dp xp 100
Rsn dn xn 100
Csp xp wp 250f
Csn xn wn 250f

* code-set shunt conductance, 8.3 kohm at code 4
Bcode g vss V = (0.5*(1+tanh((v(rp0,vss)-0.5*v(vdd,vss))/0.02)) + 2*0.5*(1+tanh((v(rp1,vss)-0.5*v(vdd,vss))/0.02)) + 4*0.5*(1+tanh((v(rp2,vss)-0.5*v(vdd,vss))/0.02)))/33.2k
Bp xp wp I = (v(xp)-v(wp))*v(g)
Bn xn wn I = (v(xn)-v(wn))*v(g)
.ends crdw
