* crdw_bias behavioural twin
.subckt crdw_bias dp dn wp wn vdd vss
* load resistors to a 0.39 V tap
Btap tap vss V = 0.39
Rp wp tap 2k
Rn wn tap 2k
.ends crdw_bias
