* glarcwire receiver
.subckt lane_rx inp inn ckinp ckinn rstb cal
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 c0 c1 c2 c3 c4 c5
+ dc0 dc1 dc2 dc3 dc4 q0 q1 q2 q3 ck4r vddc vdd vss
+ mm_afe_sinkp=0 mm_afe_sinkn=0 mm_afe_sourcep=0 mm_afe_sourcen=0
+ mm_sa_inp=0 mm_sa_inn=0 mm_sa_nlatchp=0 mm_sa_nlatchn=0 mm_sa_platchp=0 mm_sa_platchn=0
+ mm_sb_inp=0 mm_sb_inn=0 mm_sb_nlatchp=0 mm_sb_nlatchn=0 mm_sb_platchp=0 mm_sb_platchn=0
+ mm_rcv_inp_n=0 mm_rcv_inp_p=0 mm_rcv_inn_n=0 mm_rcv_inn_p=0

* input stage
Xafe inp inn ap an cal vdd vss rx_afe
+ mm_sinkp={mm_afe_sinkp} mm_sinkn={mm_afe_sinkn} mm_sourcep={mm_afe_sourcep} mm_sourcen={mm_afe_sourcen}

* clock rail
* The regulator draws from vddc, so the clock path's draw is read on a pin of its own and the
* regulator's input carries none of the slicers' switching current.
Xldo vreg vreg vddc vss clk_ldo

* forwarded clock with its duty trim, and its delay
* clk_fwd and clk_dly's chains run on the rail. clk_dly's output stage is on vdd and restores
* the clock's swing for the slicers' precharge devices and the divider.
Xrcv ckinp ckinn dc0 dc1 dc2 dc3 dc4 ckr ckrb vreg vss clk_fwd
+ mm_inp_n={mm_rcv_inp_n} mm_inp_p={mm_rcv_inp_p} mm_inn_n={mm_rcv_inn_n} mm_inn_p={mm_rcv_inn_p}
Xdly ckr ckrb ck ckb c0 c1 c2 c3 c4 c5 vreg vdd vss clk_dly

* half-rate slicers, A on ck and B on ckb
Xsa ap an ck ta0 ta1 ta2 ta3 ta4 ta5 sap san vdd vss slicer
+ mm_inp={mm_sa_inp} mm_inn={mm_sa_inn} mm_nlatchp={mm_sa_nlatchp} mm_nlatchn={mm_sa_nlatchn}
+ mm_platchp={mm_sa_platchp} mm_platchn={mm_sa_platchn}
Xsb ap an ckb tb0 tb1 tb2 tb3 tb4 tb5 sbp sbn vdd vss slicer
+ mm_inp={mm_sb_inp} mm_inn={mm_sb_inn} mm_nlatchp={mm_sb_nlatchp} mm_nlatchn={mm_sb_nlatchn}
+ mm_platchp={mm_sb_platchp} mm_platchn={mm_sb_platchn}
Xla san sap da dab vdd vss sr_latch
Xlb sbn sbp db dbb vdd vss sr_latch

* quarter-rate clock and demux
Xdiv ck ckb rstb ck4r ck4rb vdd vss div2
Xdma da ck4r ck4rb q0 q1 vdd vss demux2
Xdmb db ck4r ck4rb q2 q3 vdd vss demux2
.ends lane_rx
