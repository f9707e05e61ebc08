* StrongARM output latch
.subckt sr_latch s r q qb vdd vss

* invert set and reset
Nsp_p sp s vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; light load on the StrongARM output
Nsp_n sp s vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nrp_p rp r vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nrp_n rp r vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07

* drive q up from s and down from r
Nq_up q s vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; one stage from s, kept small to match the two-stage fall
Nq_dn q rp vss vss nmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.50e-07 pdej=2.50e-07 ; drives the demux input through its pass gates

* drive qb up from r and down from s
Nqb_up qb r vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; mirror of q
Nqb_dn qb sp vss vss nmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.50e-07 pdej=2.50e-07

* keep q through precharge
* Each keeper stack is cut by the input that drives q the other way, so the
* drivers do not fight the keeper.
Nkq_up1 kqu qb vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; holds only leakage
Nkq_up2 q rp kqu vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nkq_dn2 q s kqd vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nkq_dn1 kqd qb vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* keep qb through precharge
Nkqb_up1 kqbu q vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; holds only leakage
Nkqb_up2 qb sp kqbu vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nkqb_dn2 qb r kqbd vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nkqb_dn1 kqbd q vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* wire loads
Cw_sp sp vss {0.15f*wirescale}
Cw_rp rp vss {0.15f*wirescale}
Cw_q q vss {0.15f*wirescale}
Cw_qb qb vss {0.15f*wirescale}
Cw_kqu kqu vss {0.15f*wirescale}
Cw_kqd kqd vss {0.15f*wirescale}
Cw_kqbu kqbu vss {0.15f*wirescale}
Cw_kqbd kqbd vss {0.15f*wirescale}
.ends sr_latch
