* rx_afe
.subckt rx_afe inp inn outp outn cal vdd vss mm_sinkp=0 mm_sinkn=0 mm_sourcep=0 mm_sourcen=0

* coupling capacitors
* 100 fF, about 35 times the amplifier input, so the divider keeps 97% of the pad swing
Ccp inp gp {100f*cscale}
Ccn inn gn {100f*cscale}

* bias resistors
* 50 kohm with the coupling sets 5 ns (80 UI), above 66 UI at every corner
* They return both inputs to the load midpoint, which sits at the output common mode. The
* common mode is thus fed back around each inverter while the difference is not, so shorting
* the inputs for calibration leaves the operating point and the offset where they were.
Rbp gp bias {50k*rscale}
Rbn gn bias {50k*rscale}

* inverting amplifiers, p input to outn and n input to outp
* 16 fins: the slvt pull-up against the sram pull-down puts the trip point near 0.44 V,
* which suits the slicer pair, and gives about 80 uA a side.
Nsourcep outn gp vdd vdd pmos_slvt nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_sourcep}
Nsinkp outn gp vss vss nmos_sram nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_sinkp}
Nsourcen outp gn vdd vdd pmos_slvt nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_sourcen}
Nsinkn outp gn vss vss nmos_sram nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_sinkn}

* differential load
* The 2+2-fin transmission gate across the outputs carries about 60% of the output conductance.
* Its conductance follows the transistors and not the passives: one UI after a step the gain at
* ff moves from 1.29 to 1.49 with the resistors 20% high, where 1.0 kohm resistors alone gave
* 1.50 to 2.18 and cut the slicer trim's reach at the pads to 28 mV. Across the outputs it adds
* no offset and leaves the common mode to the resistors.
Ntgn outp vdd outn vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Ntgp outp vss outn vdd pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07

* resistive load and common-mode sense
* 2.2 kohm a side carries the rest of the output conductance, for a gain of 1.06 at ss and
* 1.15 at tt, and its midpoint gives the bias above.
Rlp outp bias {2.2k*rscale}
Rln outn bias {2.2k*rscale}

* calibration short
* 1 fin for the static inverter, 2 fins for the gate that only has to beat 50 kohm
Ncalbp calb cal vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Ncalbn calb cal vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nshortn gp cal gn vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nshortp gp calb gn vdd pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07

* wire load
Cw_gp gp vss {0.15f*wirescale}
Cw_gn gn vss {0.15f*wirescale}
Cw_bias bias vss {0.15f*wirescale}
Cw_calb calb vss {0.15f*wirescale}
Cw_outp outp vss {0.15f*wirescale}
Cw_outn outn vss {0.15f*wirescale}
.ends
