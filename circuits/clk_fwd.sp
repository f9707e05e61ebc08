* Forwarded clock receiver
.subckt clk_fwd inp inn d0 d1 d2 d3 d4 outp outn vdd vss mm_inp_n=0 mm_inp_p=0 mm_inn_n=0 mm_inn_p=0

* AC coupling
Ccp inp ap {40f*cscale} ; loses 11 % of the clock to the input gates at ss
Ccn inn an {40f*cscale} ; loses 11 % of the clock to the input gates at ss
Rbp ap tp {2.5k*rscale} ; 1.6 GHz corner, settles within five cycles of a start
Rbn an tn {2.5k*rscale} ; 1.6 GHz corner, settles within five cycles of a start

* bias replica
Nrep_n vb vb vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; the inputs' 4/5 ratio at a quarter of their size, so vb sits on their trip point
Nrep_p vb vb vdd vdd pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; the inputs' 4/5 ratio at a quarter of their size, so vb sits on their trip point
Cb vb vss {20f*cscale} ; holds vb against the trim nodes' ripple

* trim nodes
Rtp tp vb {500*rscale} ; about 1.68 mV a code at tt, 0.2 to 0.5 % of duty at the route's swing
Rtn tn vb {500*rscale} ; about 1.68 mV a code at tt, 0.2 to 0.5 % of duty at the route's swing
Ctp tp vss {20f*cscale} ; filters the clock that leaks through Rbp
Ctn tn vss {20f*cscale} ; filters the clock that leaks through Rbn

* trim reference
* The reference current is set by a resistor of the same kind as Rtp and Rtn, so the trim's
* voltage does not follow the resistors' spread. With a copy of the replica's nmos in place of
* Rref, the reach from code 16 fell to 11.6 mV at ss with fast passives and 14.7 mV at ss cold,
* short of the pair's 21 mV. On the clock rail, about 0.1 V below vdd, 30 kohm gave 19.1 mV of
* reach at tt.
Rref iref vss {22k*rscale} ; 24.3 mV of reach at tt and ss on the rail
Nref_p iref iref vdd vdd pmos_lvt nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07 ; eight units, about 1.7 uA a fin at tt
Nmir_p imir iref vdd vdd pmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; four units for the sinks
Nmir_n imir imir vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; four units, the sinks' reference

* fixed sinks, 16 units on each trim node
Nsink_p tp imir vss vss nmos_lvt nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 ; half the 32 units sourced
Nsink_n tn imir vss vss nmos_lvt nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 ; half the 32 units sourced

* code 16 centre
* One unit always flows into tn, so that code 16 leaves both nodes equal.
Nsrc_c tn iref vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; one unit

* bit complements
Ninv0_p db0 d0 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate
Ninv0_n db0 d0 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate
Ninv1_p db1 d1 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate
Ninv1_n db1 d1 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate
Ninv2_p db2 d2 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate
Ninv2_n db2 d2 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate
Ninv3_p db3 d3 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate
Ninv3_n db3 d3 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate
Ninv4_p db4 d4 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate
Ninv4_n db4 d4 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; drives one switch gate

* steered sources, 1, 2, 4, 8 and 16 units
* A set bit sends its current into tp and raises ap, so outp stays high longer.
Nsrc0 s0 iref vdd vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; a unit a fin
Nsrc1 s1 iref vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; a unit a fin
Nsrc2 s2 iref vdd vdd pmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; a unit a fin
Nsrc3 s3 iref vdd vdd pmos_lvt nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07 ; a unit a fin
Nsrc4 s4 iref vdd vdd pmos_lvt nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 ; a unit a fin
Nswp0 tp db0 s0 vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; one fin carries two units with little drop
Nswn0 tn d0 s0 vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; one fin carries two units with little drop
Nswp1 tp db1 s1 vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; one fin carries two units with little drop
Nswn1 tn d1 s1 vdd pmos_lvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; one fin carries two units with little drop
Nswp2 tp db2 s2 vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; a fin for every two units keeps its source in saturation
Nswn2 tn d2 s2 vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; a fin for every two units keeps its source in saturation
Nswp3 tp db3 s3 vdd pmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; a fin for every two units keeps its source in saturation
Nswn3 tn d3 s3 vdd pmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; a fin for every two units keeps its source in saturation
Nswp4 tp db4 s4 vdd pmos_lvt nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07 ; a fin for every two units keeps its source in saturation
Nswn4 tn d4 s4 vdd pmos_lvt nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07 ; a fin for every two units keeps its source in saturation

* input inverters
Nn1p bp ap vss vss nmos_slvt nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_inp_n} ; SLVT 4/5 trips within 8 mV of mid-rail, four times the replica to halve the stage's jitter
Np1p bp ap vdd vdd pmos_slvt nfin=20 asej=2.38e-14 adej=2.38e-14 psej=1.168e-06 pdej=1.168e-06 delvtrand={mm_inp_p} ; SLVT 4/5 trips within 8 mV of mid-rail, four times the replica to halve the stage's jitter
Nn1n bn an vss vss nmos_slvt nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_inn_n} ; SLVT 4/5 trips within 8 mV of mid-rail, four times the replica to halve the stage's jitter
Np1n bn an vdd vdd pmos_slvt nfin=20 asej=2.38e-14 adej=2.38e-14 psej=1.168e-06 pdej=1.168e-06 delvtrand={mm_inn_p} ; SLVT 4/5 trips within 8 mV of mid-rail, four times the replica to halve the stage's jitter

* first-stage loads
* Each output returns to vb through a resistor, which holds its mean on the next stage's trip
* point against rectification. Without loads, rectification lifted bp by 47 mV and outp's
* duty fell to 47 %. The capacitor puts the output's pole near 15 GHz, so that at 8 GHz the
* stage charges bp partly through its capacitance and integrates less of its own noise over
* the edge. A lower pole delays the clock and raises the DC gain against the gain at 8 GHz,
* and with it the duty trim's step. With 1.25 kohm and 13 fF (a pole near 12 GHz) the
* receiver's latency at ss grew by 10 ps, and the model's clock block run lost its only clean
* edge at duty code 0.
Rlp bp vb {3.75k*rscale} ; DC gain about 5 at ss, 130 mV a side at bp from a 40 mV clock
Rln bn vb {3.75k*rscale} ; DC gain about 5 at ss, 130 mV a side at bp from a 40 mV clock
Clp bp vss {3f*cscale} ; with the devices' own capacitance, pole near 15 GHz at ss
Cln bn vss {3f*cscale} ; with the devices' own capacitance, pole near 15 GHz at ss

* gain stage
Nn2p cp bp vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; same ratio, so its trip point tracks the bias
Np2p cp bp vdd vdd pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; same ratio, so its trip point tracks the bias
Nn2n cn bn vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; same ratio, so its trip point tracks the bias
Np2n cn bn vdd vdd pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; same ratio, so its trip point tracks the bias

* gain-stage loads
* 10 kohm from each output to vb holds the stage's DC gain near its gain at 8 GHz. Without them
* an offset grows faster along the chain than the clock does, and at ss the trim's end steps
* reach 1.5 % against 0.9 % at mid-code.
Rgp cp vb {10k*rscale}
Rgn cn vb {10k*rscale}

* cross-coupled pair on the gain stage
Nya_n cn cp vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the stage's strength, too weak to latch
Nya_p cn cp vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the stage's strength, too weak to latch
Nyb_n cp cn vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the stage's strength, too weak to latch
Nyb_p cp cn vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the stage's strength, too weak to latch

* second gain stage
Nn3p ep cp vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; drives the cross-coupled pair and the output stage
Np3p ep cp vdd vdd pmos_lvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; drives the cross-coupled pair and the output stage
Nn3n en cn vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; drives the cross-coupled pair and the output stage
Np3n en cn vdd vdd pmos_lvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; drives the cross-coupled pair and the output stage

* cross-coupled pair
Nxa_n en ep vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the stage's strength, too weak to latch
Nxa_p en ep vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the stage's strength, too weak to latch
Nxb_n ep en vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the stage's strength, too weak to latch
Nxb_p ep en vdd vdd pmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the stage's strength, too weak to latch

* output drivers
Nop_n outp ep vss vss nmos_lvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 ; drives the 4/4-fin first stage of clk_dly
Nop_p outp ep vdd vdd pmos_lvt nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07 ; drives the 4/4-fin first stage of clk_dly
Non_n outn en vss vss nmos_lvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 ; drives the 4/4-fin first stage of clk_dly
Non_p outn en vdd vdd pmos_lvt nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07 ; drives the 4/4-fin first stage of clk_dly

* wire loads
Cw_ap ap vss {0.15f*wirescale}
Cw_an an vss {0.15f*wirescale}
Cw_tp tp vss {0.15f*wirescale}
Cw_tn tn vss {0.15f*wirescale}
Cw_vb vb vss {0.15f*wirescale}
Cw_iref iref vss {0.15f*wirescale}
Cw_imir imir vss {0.15f*wirescale}
Cw_s0 s0 vss {0.15f*wirescale}
Cw_s1 s1 vss {0.15f*wirescale}
Cw_s2 s2 vss {0.15f*wirescale}
Cw_s3 s3 vss {0.15f*wirescale}
Cw_s4 s4 vss {0.15f*wirescale}
Cw_db0 db0 vss {0.15f*wirescale}
Cw_db1 db1 vss {0.15f*wirescale}
Cw_db2 db2 vss {0.15f*wirescale}
Cw_db3 db3 vss {0.15f*wirescale}
Cw_db4 db4 vss {0.15f*wirescale}
Cw_bp bp vss {0.15f*wirescale}
Cw_bn bn vss {0.15f*wirescale}
Cw_cp cp vss {0.15f*wirescale}
Cw_cn cn vss {0.15f*wirescale}
Cw_ep ep vss {0.15f*wirescale}
Cw_en en vss {0.15f*wirescale}
Cw_outp outp vss {0.15f*wirescale}
Cw_outn outn vss {0.15f*wirescale}
.ends clk_fwd
