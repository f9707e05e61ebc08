* slicer
.subckt slicer inp inn ck t0 t1 t2 t3 t4 t5 outp outn vdd vss mm_inp=0 mm_inn=0 mm_nlatchp=0 mm_nlatchn=0 mm_platchp=0 mm_platchn=0

* clocked tail
* 18 fins, so that the tail adds little to the three-device discharge stack
Ntail tail ck vss vss nmos_slvt nfin=18 asej=2.142e-14 adej=2.142e-14 psej=1.06e-06 pdej=1.06e-06

* input pair
* 12 fins each: at 0.44 V common mode, 10 mV reaches a tenth of the supply within 37 ps at ss
Ninp xp inp tail vss nmos_slvt nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07 delvtrand={mm_inp}
Ninn xn inn tail vss nmos_slvt nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07 delvtrand={mm_inn}

* cross-coupled latch
* 6 fins, the middle of the discharge stack
Nnlatchn outn outp xp vss nmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 delvtrand={mm_nlatchn}
Nnlatchp outp outn xn vss nmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 delvtrand={mm_nlatchp}
* 3 fins hold the losing output high against the falling one
Nplatchn outn outp vdd vdd pmos_slvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07 delvtrand={mm_platchn}
Nplatchp outp outn vdd vdd pmos_slvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07 delvtrand={mm_platchp}

* precharge
* 3 fins restore the outputs and the SR latch load within half a period
Nprep outp ck vdd vdd pmos_slvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Npren outn ck vdd vdd pmos_slvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
* 6 fins, because the X nodes carry about 4.3 fF of varactor and must be back within 3 mV of the supply
Nprexp xp ck vdd vdd pmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nprexn xn ck vdd vdd pmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07

* drive both polarities of each trim bit
* Each side's varactors hang on an inverter of the same size, so their displacement current
* bounces both bit lines alike. Pull-downs have a quarter of the fins they hold and pull-ups
* an eighth, one fin at least.
Nbarp0 tbar0 t0 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbarn0 tbar0 t0 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbufp0 tbuf0 tbar0 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbufn0 tbuf0 tbar0 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbarp1 tbar1 t1 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbarn1 tbar1 t1 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbufp1 tbuf1 tbar1 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbufn1 tbuf1 tbar1 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbarp2 tbar2 t2 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbarn2 tbar2 t2 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nbufp2 tbuf2 tbar2 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nbufn2 tbuf2 tbar2 vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nbarp3 tbar3 t3 vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nbarn3 tbar3 t3 vss vss nmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nbufp3 tbuf3 tbar3 vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nbufn3 tbuf3 tbar3 vss vss nmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nbarp4 tbar4 t4 vdd vdd pmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nbarn4 tbar4 t4 vss vss nmos_rvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nbufp4 tbuf4 tbar4 vdd vdd pmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nbufn4 tbuf4 tbar4 vss vss nmos_rvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nbarp5 tbar5 t5 vdd vdd pmos_rvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nbarn5 tbar5 t5 vss vss nmos_rvt nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Nbufp5 tbuf5 tbar5 vdd vdd pmos_rvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nbufn5 tbuf5 tbar5 vss vss nmos_rvt nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07

* trim varactors on xp, inverted while their bit is high
* Fin counts go 1, 3, 6, 12, 24, 48, one fin switching about 45 aF at tt. Binary counts
* (1 to 32) left 38.5 mV of span at the pads for some mismatch draws at tt, against 40; the
* half-step bits lengthen the span by about 16% (the rest goes into the X nodes' own load) and
* make every other code step twice as large, still monotonic.
Nvp0 tbar0 xp tbar0 vss nmos_slvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nvp1 tbar1 xp tbar1 vss nmos_slvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nvp2 tbar2 xp tbar2 vss nmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nvp3 tbar3 xp tbar3 vss nmos_slvt nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Nvp4 tbar4 xp tbar4 vss nmos_slvt nfin=24 asej=2.856e-14 adej=2.856e-14 psej=1.384e-06 pdej=1.384e-06
Nvp5 tbar5 xp tbar5 vss nmos_slvt nfin=48 asej=5.712e-14 adej=5.712e-14 psej=2.68e-06 pdej=2.68e-06

* trim varactors on xn, inverted while their bit is low
Nvn0 tbuf0 xn tbuf0 vss nmos_slvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07
Nvn1 tbuf1 xn tbuf1 vss nmos_slvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Nvn2 tbuf2 xn tbuf2 vss nmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nvn3 tbuf3 xn tbuf3 vss nmos_slvt nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Nvn4 tbuf4 xn tbuf4 vss nmos_slvt nfin=24 asej=2.856e-14 adej=2.856e-14 psej=1.384e-06 pdej=1.384e-06
Nvn5 tbuf5 xn tbuf5 vss nmos_slvt nfin=48 asej=5.712e-14 adej=5.712e-14 psej=2.68e-06 pdej=2.68e-06

* centre the code
* Two more fins stay inverted on xn and two stay off on xp, so that code 32 leaves both sides
* equal (48 fins inverted on each).
Nvpd vdd xp vdd vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Nvnd vss xn vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07

* wire load
Cw_tail tail vss {0.15f*wirescale}
Cw_xp xp vss {0.15f*wirescale}
Cw_xn xn vss {0.15f*wirescale}
Cw_outp outp vss {0.15f*wirescale}
Cw_outn outn vss {0.15f*wirescale}
Cw_tbar0 tbar0 vss {0.15f*wirescale}
Cw_tbuf0 tbuf0 vss {0.15f*wirescale}
Cw_tbar1 tbar1 vss {0.15f*wirescale}
Cw_tbuf1 tbuf1 vss {0.15f*wirescale}
Cw_tbar2 tbar2 vss {0.15f*wirescale}
Cw_tbuf2 tbuf2 vss {0.15f*wirescale}
Cw_tbar3 tbar3 vss {0.15f*wirescale}
Cw_tbuf3 tbuf3 vss {0.15f*wirescale}
Cw_tbar4 tbar4 vss {0.15f*wirescale}
Cw_tbuf4 tbuf4 vss {0.15f*wirescale}
Cw_tbar5 tbar5 vss {0.15f*wirescale}
Cw_tbuf5 tbuf5 vss {0.15f*wirescale}
.ends
