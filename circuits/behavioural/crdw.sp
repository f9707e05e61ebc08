* crdw behavioural twin
.subckt crdw dp dn wp wn rp0 rp1 rp2 vdd vss
* series capacitors
Csp dp wp 200f
Csn dn wn 200f

* code-set shunt conductance, 2.5 kohm per code step
Bcode g vss V = (0.5*(1+tanh((v(rp0,vss)-0.5*v(vdd,vss))/0.02)) + 2*0.5*(1+tanh((v(rp1,vss)-0.5*v(vdd,vss))/0.02)) + 4*0.5*(1+tanh((v(rp2,vss)-0.5*v(vdd,vss))/0.02)) + 1)/20k
Bp dp wp I = (v(dp)-v(wp))*v(g)
Bn dn wn I = (v(dn)-v(wn))*v(g)
.ends crdw
