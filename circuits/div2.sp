* Divide-by-two with retimed reset
.subckt div2 ckp ckn rstb q qb vdd vss

* reset inversion
* Minimum size: the reset path is static.
Nclr_n clr rstb vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nclr_p clr rstb vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* first retiming flop, master
* Pulled high while ckp is low. Retiming devices are 1-fin LVT except the NOR pull-up
* stacks at 2 fins, which must resolve within half a cycle at the slow corner.
Nf1_pass f1a ckp vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_nd_pa f1ab f1a vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_nd_pb f1ab rstb vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_nd_na f1ab f1a f1x vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_nd_nb f1x rstb vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_kp_pa f1y f1ab vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_kp_pb f1a ckn f1y vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_kp_nb f1a ckp f1z vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_kp_na f1z f1ab vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* first retiming flop, slave
Nf1_tg_n f1ab ckp f1s vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_tg_p f1ab ckn f1s vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_nr_pa f1w f1s vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nf1_nr_pb f1q clr f1w vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nf1_nr_na f1q f1s vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_nr_nb f1q clr vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_ks_pa f1u f1q vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_ks_pb f1s ckp f1u vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_ks_nb f1s ckn f1v vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf1_ks_na f1v f1q vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* second retiming flop, master
Nf2_tg_n f1q ckn f2a vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_tg_p f1q ckp f2a vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_nd_pa f2ab f2a vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_nd_pb f2ab rstb vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_nd_na f2ab f2a f2x vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_nd_nb f2x rstb vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_kp_pa f2y f2ab vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_kp_pb f2a ckn f2y vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_kp_nb f2a ckp f2z vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_kp_na f2z f2ab vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* second retiming flop, slave
Nf2_tg2_n f2ab ckp f2s vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_tg2_p f2ab ckn f2s vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_nr_pa f2w f2s vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nf2_nr_pb run clr f2w vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nf2_nr_na run f2s vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_nr_nb run clr vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_ks_pa f2u run vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_ks_pb f2s ckp f2u vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_ks_nb f2s ckn f2v vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nf2_ks_na f2v run vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* retimed reset for the divider
Nhold_n hold run vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nhold_p hold run vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* divider master, transparent while ckp is low
* 2-fin gates and 3-fin NAND pull-downs close the toggle loop within one 8 GHz period
* at the slow corner. The 1-fin keepers are overwritten by the gates.
Nm_tg_n qbi ckn ma vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nm_tg_p qbi ckp ma vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nm_nd_pa mab ma vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nm_nd_pb mab run vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nm_nd_na mab ma mx vss nmos_lvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nm_nd_nb mx run vss vss nmos_lvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nm_kp_pa my mab vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nm_kp_pb ma ckn my vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nm_kp_nb ma ckp mz vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nm_kp_na mz mab vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* divider slave, transparent while ckp is high
* NOR pull-up stack at 4 fins so that q rises as fast as it falls (duty cycle of q).
Ns_tg_n mab ckp ss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Ns_tg_p mab ckn ss vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Ns_nr_pa sw ss vdd vdd pmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07
Ns_nr_pb st hold sw vdd pmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07
Ns_nr_na st ss vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Ns_nr_nb st hold vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Ns_kp_pa su st vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Ns_kp_pb ss ckp su vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Ns_kp_nb ss ckn sv vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Ns_kp_na sv st vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* loop inverter
* 2/3 fins drive the master gate and the q driver.
Nfb_n qbi st vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nfb_p qbi st vdd vdd pmos_lvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07

* output drivers
* 3/4 fins drive two multiplexer clock pins and a wire. The qb side takes an always-on
* transmission gate in place of the q side's extra inverter to match the two delays.
Nq_n q qbi vss vss nmos_lvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nq_p q qbi vdd vdd pmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07
Ndl_n st vdd sd vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Ndl_p st vss sd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nqb_n qb sd vss vss nmos_lvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nqb_p qb sd vdd vdd pmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07

* output alignment
* 1-fin cross-coupled inverters trim the remaining q/qb skew without latching.
Nal_an qb q vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nal_ap qb q vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nal_bn q qb vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nal_bp q qb vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* wire loads
Cw_clr clr vss {0.15f*wirescale}
Cw_f1a f1a vss {0.15f*wirescale}
Cw_f1ab f1ab vss {0.15f*wirescale}
Cw_f1x f1x vss {0.15f*wirescale}
Cw_f1y f1y vss {0.15f*wirescale}
Cw_f1z f1z vss {0.15f*wirescale}
Cw_f1s f1s vss {0.15f*wirescale}
Cw_f1w f1w vss {0.15f*wirescale}
Cw_f1q f1q vss {0.15f*wirescale}
Cw_f1u f1u vss {0.15f*wirescale}
Cw_f1v f1v vss {0.15f*wirescale}
Cw_f2a f2a vss {0.15f*wirescale}
Cw_f2ab f2ab vss {0.15f*wirescale}
Cw_f2x f2x vss {0.15f*wirescale}
Cw_f2y f2y vss {0.15f*wirescale}
Cw_f2z f2z vss {0.15f*wirescale}
Cw_f2s f2s vss {0.15f*wirescale}
Cw_f2w f2w vss {0.15f*wirescale}
Cw_run run vss {0.15f*wirescale}
Cw_f2u f2u vss {0.15f*wirescale}
Cw_f2v f2v vss {0.15f*wirescale}
Cw_hold hold vss {0.15f*wirescale}
Cw_ma ma vss {0.15f*wirescale}
Cw_mab mab vss {0.15f*wirescale}
Cw_mx mx vss {0.15f*wirescale}
Cw_my my vss {0.15f*wirescale}
Cw_mz mz vss {0.15f*wirescale}
Cw_ss ss vss {0.15f*wirescale}
Cw_sw sw vss {0.15f*wirescale}
Cw_st st vss {0.15f*wirescale}
Cw_su su vss {0.15f*wirescale}
Cw_sv sv vss {0.15f*wirescale}
Cw_qbi qbi vss {0.15f*wirescale}
Cw_sd sd vss {0.15f*wirescale}
Cw_q q vss {0.15f*wirescale}
Cw_qb qb vss {0.15f*wirescale}
.ends div2
