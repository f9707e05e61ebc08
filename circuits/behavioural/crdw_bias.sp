* crdw_bias behavioural twin
.subckt crdw_bias dp dn wp wn vdd vss
* load resistors to mid-supply
Bmid mid vss V = 0.5*v(vdd,vss)
Rp wp mid 4k
Rn wn mid 4k

* small transconductor from the driver side
Gp vss wp dp mid 20u
Gn vss wn dn mid 20u
.ends crdw_bias
