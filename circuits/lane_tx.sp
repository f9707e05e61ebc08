* glarcwire transmitter
.subckt lane_tx d0 d1 d2 d3 ckinp ckinn rstb idle rp0 rp1 rp2 wp wn cp cn ck4 vddc vdd vss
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

* forwarded clock
* The clock lane is on the data's supply: vddc is joined to vdd on the die, so that supply noise
* moves the data and the clock alike. The pin is kept apart only so that a bench can read the
* clock lane's current through a zero-volt source from vdd.
Xclock ck8 ck8b rp0 rp1 rp2 cp cn vddc vss tx_clock_lane
.ends lane_tx

* Forwarded clock lane
.subckt tx_clock_lane ckp ckn rp0 rp1 rp2 wp wn vdd vss

* held inputs
* d0 high and d1 low make wp rise with ckp, as a 1 on d0 of the data's last stage would.
* The low tie also holds the driver out of idle, because the clock runs through electrical idle.
Xhigh high vdd vss TIEHIx1_ASAP7_75t_R
Xlow low vdd vss TIELOx1_ASAP7_75t_R

* last serialiser stage and driver, as the data's
Xmux high low ckp ckn ser vdd vss ser_mux2
Xdrv ser low dp dn vdd vss tx_drv
Xcrdw dp dn wp wn rp0 rp1 rp2 vdd vss crdw
Xbias dp dn wp wn vdd vss crdw_bias

* wire loads
Cw_high high vss {0.15f*wirescale}
Cw_low low vss {0.15f*wirescale}
.ends tx_clock_lane
