* glarcwire receiver
.subckt lane_rx inp inn ckinp ckinn rstb cal
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 c0 c1 c2 c3 c4 c5
+ q0 q1 q2 q3 ck4r vdd vss

* input stage and forwarded clock
Xafe inp inn ap an cal vdd vss rx_afe
Xrcv ckinp ckinn ckr ckrb vdd vss clk_rcv
Xdly ckr ckrb ck ckb c0 c1 c2 c3 c4 c5 vdd vss clk_dly

* half-rate slicers, A on ck and B on ckb
Xsa ap an ck ta0 ta1 ta2 ta3 ta4 ta5 sap san vdd vss slicer
Xsb ap an ckb tb0 tb1 tb2 tb3 tb4 tb5 sbp sbn vdd vss slicer
Xla san sap da dab vdd vss sr_latch
Xlb sbn sbp db dbb vdd vss sr_latch

* quarter-rate clock and demux
Xdiv ck ckb rstb ck4r ck4rb vdd vss div2
Xdma da ck4r ck4rb q0 q1 vdd vss demux2
Xdmb db ck4r ck4rb q2 q3 vdd vss demux2
.ends lane_rx
