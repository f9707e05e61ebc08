* 1:2 receive demux
.subckt demux2 d ckp ckn q0 q1 vdd vss

* late clock phases for the capture and hold latches
* Three stages rather than one put the capture 7 to 16 ps (tt) after the ckp edge,
* between the two slicers' data edges with the lane's div2.
Ncb1_p cb1 ckp vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; light load on the div2 output
Ncb1_n cb1 ckp vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Ncb2_p cb2 cb1 vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Ncb2_n cb2 cb1 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Ncb3_p ckb_l cb2 vdd vdd pmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.50e-07 pdej=2.50e-07 ; 9 fins of latch clock gates
Ncb3_n ckb_l cb2 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nck1_p ck1 ckn vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; same chain as ckb_l
Nck1_n ck1 ckn vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nck2_p ck2 ck1 vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nck2_n ck2 ck1 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nck3_p ck_l ck2 vdd vdd pmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.50e-07 pdej=2.50e-07
Nck3_n ck_l ck2 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07

* early clock phases for the output latches
* The output latches open one stage after ckp falls, so q0 and q1 change early in the
* low phase. They close on ckp rising before the hold latch r2 and the capture latch f1
* reopen, so no bit races through.
Nceb_p ckb_e ckp vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; 6 fins of latch clock gates
Nceb_n ckb_e ckp vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nce_p ck_e ckn vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nce_n ck_e ckn vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07

* capture on ckp rising: transparent while ckp is low
Nr1_tn r1 ckb_l d vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; settles the storage node well inside the 125 ps phase
Nr1_tp r1 ck_l d vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nr1_fp r1b r1 vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; drives the next pass gate and the keeper
Nr1_fn r1b r1 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nr1_kp1 r1_kp r1b vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; keeper, off while transparent
Nr1_kp2 r1 ckb_l r1_kp vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nr1_kn2 r1 ck_l r1_kn vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nr1_kn1 r1_kn r1b vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* hold it through ckp high
Nr2_tn r2 ck_l r1b vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; same cell as the capture latch
Nr2_tp r2 ckb_l r1b vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nr2_fp r2b r2 vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nr2_fn r2b r2 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nr2_kp1 r2_kp r2b vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; keeper, off while transparent
Nr2_kp2 r2 ck_l r2_kp vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nr2_kn2 r2 ckb_l r2_kn vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nr2_kn1 r2_kn r2b vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* move it to q0 while ckp is low, so that q0 and q1 change together
Nr3_tn r3 ckb_e r2b vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; same cell as the capture latch
Nr3_tp r3 ck_e r2b vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nr3_fp r3b r3 vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nr3_fn r3b r3 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nr3_kp1 r3_kp r3b vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; keeper, off while transparent
Nr3_kp2 r3 ckb_e r3_kp vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nr3_kn2 r3 ck_e r3_kn vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nr3_kn1 r3_kn r3b vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* restore polarity
Nq0_p q0 r3b vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; drives a flip-flop D input and its route
Nq0_n q0 r3b vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07

* capture on ckp falling: transparent while ckp is high
Nf1_tn f1 ck_l d vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; same cell as the rising capture
Nf1_tp f1 ckb_l d vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nf1_fp f1b f1 vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nf1_fn f1b f1 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nf1_kp1 f1_kp f1b vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; keeper, off while transparent
Nf1_kp2 f1 ck_l f1_kp vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_kn2 f1 ckb_l f1_kn vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_kn1 f1_kn f1b vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* move it to q1 while ckp is low
Nf2_tn f2 ckb_e f1b vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; same cell as the capture latch
Nf2_tp f2 ck_e f1b vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nf2_fp q1 f2 vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; same drive as q0
Nf2_fn q1 f2 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nf2_kp1 f2_kp q1 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; keeper, off while transparent
Nf2_kp2 f2 ckb_e f2_kp vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_kn2 f2 ck_e f2_kn vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_kn1 f2_kn q1 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* wire loads
Cw_cb1 cb1 vss {0.15f*wirescale}
Cw_cb2 cb2 vss {0.15f*wirescale}
Cw_ckb_l ckb_l vss {0.15f*wirescale}
Cw_ck1 ck1 vss {0.15f*wirescale}
Cw_ck2 ck2 vss {0.15f*wirescale}
Cw_ck_l ck_l vss {0.15f*wirescale}
Cw_ckb_e ckb_e vss {0.15f*wirescale}
Cw_ck_e ck_e vss {0.15f*wirescale}
Cw_r1 r1 vss {0.15f*wirescale}
Cw_r1b r1b vss {0.15f*wirescale}
Cw_r1_kp r1_kp vss {0.15f*wirescale}
Cw_r1_kn r1_kn vss {0.15f*wirescale}
Cw_r2 r2 vss {0.15f*wirescale}
Cw_r2b r2b vss {0.15f*wirescale}
Cw_r2_kp r2_kp vss {0.15f*wirescale}
Cw_r2_kn r2_kn vss {0.15f*wirescale}
Cw_r3 r3 vss {0.15f*wirescale}
Cw_r3b r3b vss {0.15f*wirescale}
Cw_r3_kp r3_kp vss {0.15f*wirescale}
Cw_r3_kn r3_kn vss {0.15f*wirescale}
Cw_q0 q0 vss {0.15f*wirescale}
Cw_f1 f1 vss {0.15f*wirescale}
Cw_f1b f1b vss {0.15f*wirescale}
Cw_f1_kp f1_kp vss {0.15f*wirescale}
Cw_f1_kn f1_kn vss {0.15f*wirescale}
Cw_f2 f2 vss {0.15f*wirescale}
Cw_q1 q1 vss {0.15f*wirescale}
Cw_f2_kp f2_kp vss {0.15f*wirescale}
Cw_f2_kn f2_kn vss {0.15f*wirescale}
.ends demux2
