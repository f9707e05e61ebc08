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
* which suits the slicer pair, and gives about 80 uA for a gain of about 1.0 to 1.5 into the load below.
Nsourcep outn gp vdd vdd pmos_slvt nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_sourcep}
Nsinkp outn gp vss vss nmos_sram nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_sinkp}
Nsourcen outp gn vdd vdd pmos_slvt nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_sourcen}
Nsinkn outp gn vss vss nmos_sram nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 delvtrand={mm_sinkn}

* differential load and common-mode sense
* 1.0 kohm a side sets the gain and keeps the output pole above 10 GHz with both slicers on it.
* 1.2 kohm gave more gain than the eye needs, and the slicer trim's reach referred to the
* pads then fell to 43 mV at tt, too close to 40 mV once mismatch lowers it further.
Rlp outp bias {1.0k*rscale}
Rln outn bias {1.0k*rscale}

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
