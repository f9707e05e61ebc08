* glarcwire transmitter
.subckt lane_tx d0 d1 d2 d3 ckinp ckinn rstb idle rp0 rp1 rp2 wp wn ck4 vdd vss
+ mm_rcv_inp_n=0 mm_rcv_inp_p=0 mm_rcv_inn_n=0 mm_rcv_inn_p=0

* clock receiver and quarter-rate divider
Xrcv ckinp ckinn ck8 ck8b vdd vss clk_rcv
+ mm_inp_n={mm_rcv_inp_n} mm_inp_p={mm_rcv_inp_p} mm_inn_n={mm_rcv_inn_n} mm_inn_p={mm_rcv_inn_p}
Xdiv ck8 ck8b rstb ck4 ck4b vdd vss div2

* 4:2:1 serialiser
Xmux0 d0 d2 ck4 ck4b s0 vdd vss ser_mux2
Xmux1 d1 d3 ck4 ck4b s1 vdd vss ser_mux2
Xmux2 s0 s1 ck8 ck8b ser vdd vss ser_mux2

* capacitive-resistively driven wire
Xdrv ser idle dp dn vdd vss tx_drv
Xcrdw dp dn wp wn rp0 rp1 rp2 vdd vss crdw
Xbias dp dn wp wn vdd vss crdw_bias
.ends lane_tx
