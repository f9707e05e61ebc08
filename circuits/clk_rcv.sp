* Clock receiver
.subckt clk_rcv inp inn outp outn vdd vss mm_inp_n=0 mm_inp_p=0 mm_inn_n=0 mm_inn_p=0

* AC coupling
* 40 fF loses under 5 % to the input gates. With 10 kohm the corner is 0.4 GHz and the
* bias settles within a few cycles of a cold start.
Ccp inp ap {40f*cscale}
Ccn inn an {40f*cscale}
Rbp ap vb {10k*rscale}
Rbn an vb {10k*rscale}

* hysteresis
* Each output pulls its own input node about 27 mV towards its present state, so a
* clock stopped at its mean holds the last state. Without it, mismatch and the decay of
* the coupling charge decide the idle state and can add an edge during the stop.
Rhp outp ap {120k*rscale}
Rhn outn an {120k*rscale}

* bias replica
* Same 4/5 SLVT inverter as the inputs, so vb sits on their trip point.
Nrep_n vb vb vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07
Nrep_p vb vb vdd vdd pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07
Cb vb vss {20f*cscale}

* input inverters
* SLVT at 4/5 fins: trip point within 8 mV of mid-rail at every corner.
Nn1p bp ap vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 delvtrand={mm_inp_n}
Np1p bp ap vdd vdd pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 delvtrand={mm_inp_p}
Nn1n bn an vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 delvtrand={mm_inn_n}
Np1n bn an vdd vdd pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 delvtrand={mm_inn_p}

* gain stage
* Same ratio as the input inverters, so its trip point tracks the bias.
Nn2p cp bp vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07
Np2p cp bp vdd vdd pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07
Nn2n cn bn vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07
Np2n cn bn vdd vdd pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07

* cross-coupled pair
* Half the gain stage's strength. It pulls the two crossings together and averages the
* common-mode threshold error of the two sides, and it is too weak to latch.
Nxa_n cn cp vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nxa_p cn cp vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nxb_n cp cn vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nxb_p cp cn vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07

* output drivers
* 6/8 LVT fins drive about 3 fF a side (a divider and a multiplexer, or a delay input).
Nop_n outp cn vss vss nmos_lvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nop_p outp cn vdd vdd pmos_lvt nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07
Non_n outn cp vss vss nmos_lvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Non_p outn cp vdd vdd pmos_lvt nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07

* wire loads
Cw_ap ap vss {0.15f*wirescale}
Cw_an an vss {0.15f*wirescale}
Cw_vb vb vss {0.15f*wirescale}
Cw_bp bp vss {0.15f*wirescale}
Cw_bn bn vss {0.15f*wirescale}
Cw_cp cp vss {0.15f*wirescale}
Cw_cn cn vss {0.15f*wirescale}
Cw_outp outp vss {0.15f*wirescale}
Cw_outn outn vss {0.15f*wirescale}
.ends clk_rcv
