* Half-rate 2:1 serialiser
.subckt ser_mux2 d0 d1 ckp ckn q vdd vss

* d0 latch, transparent while ckp is low
* 2-fin gate, 2/3 inverter to drive the output selector, 1-fin keeper.
Na_tg_n d0 ckn an vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Na_tg_p d0 ckp an vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Na_iv_n ab an vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Na_iv_p ab an vdd vdd pmos_lvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Na_kp_pa ay ab vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Na_kp_pb an ckn ay vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Na_kp_nb an ckp az vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Na_kp_na az ab vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* d1 master latch, transparent while ckp is low
* Same gate as d0 so both inputs are sampled alike. The 1/2 inverter drives one gate.
Nb_tg_n d1 ckn bn vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nb_tg_p d1 ckp bn vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nb_iv_n bb bn vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nb_iv_p bb bn vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nb_kp_pa by bb vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nb_kp_pb bn ckn by vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nb_kp_nb bn ckp bz vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nb_kp_na bz bb vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* d1 slave latch, transparent while ckp is high
* Minimum size: it has the whole high phase to settle.
Nc_tg_n bb ckp cn vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nc_tg_p bb ckn cn vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nc_iv_n cb cn vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nc_iv_p cb cn vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nc_kp_pa cy cb vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nc_kp_pb cn ckp cy vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nc_kp_nb cn ckn cz vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nc_kp_na cz cb vss vss nmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07

* d1 polarity restore
* 2/3 fins, matched to the d0 inverter that drives the other selector input.
Nd_iv_n db cb vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nd_iv_p db cb vdd vdd pmos_lvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07

* output selector: ab while ckp is high, db while ckp is low
* 2-fin gates put the clock-to-output delay under 25 ps at the slow corner.
Nsa_n ab ckp m vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nsa_p ab ckn m vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nsb_n db ckn m vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nsb_p db ckp m vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07

* output driver
* 3/4 fins drive a transmitter input (1.15 fF) or the next multiplexer's latch gates.
Nq_n q m vss vss nmos_lvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nq_p q m vdd vdd pmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07

* wire loads
Cw_an an vss {0.15f*wirescale}
Cw_ab ab vss {0.15f*wirescale}
Cw_ay ay vss {0.15f*wirescale}
Cw_az az vss {0.15f*wirescale}
Cw_bn bn vss {0.15f*wirescale}
Cw_bb bb vss {0.15f*wirescale}
Cw_by by vss {0.15f*wirescale}
Cw_bz bz vss {0.15f*wirescale}
Cw_cn cn vss {0.15f*wirescale}
Cw_cb cb vss {0.15f*wirescale}
Cw_cy cy vss {0.15f*wirescale}
Cw_cz cz vss {0.15f*wirescale}
Cw_db db vss {0.15f*wirescale}
Cw_m m vss {0.15f*wirescale}
Cw_q q vss {0.15f*wirescale}
.ends ser_mux2
