* Clock rail regulator
.subckt clk_ldo vreg sense vdd vss

* reference
* The rail follows vdd by 0.85 below the filter's corners, so that slow supply drift moves
* the clock path as re-centring expects, and vdd's noise from 1 MHz up is rejected.
Rrt vdd ra {490k*rscale} ; with Rrb, 0.51 of vdd, 0.6 of the rail's 0.85
Rrb ra vss {510k*rscale} ; 0.7 uA from the supply
Cra ra vss {6.5p*cscale} ; 100 kHz with the divider's 250 kohm; 325 um2 of MOS decap at 20 fF/um2
Rrf ra vref {500k*rscale} ; second pole, so vref sees vdd about 46 dB down at 1 MHz
Crf vref vss {3.2p*cscale} ; 100 kHz; 160 um2 of MOS decap at 20 fF/um2

* rail sense
* The amplifier's pmos pair needs its inputs near 0.35 V, so it compares 0.6 of the rail with
* the reference. Equal capacitors across the two resistors made a lag and cost 2 dB of the
* worst rejection at ss, so Cft is the larger.
Rft sense fb {160k*rscale} ; with Rfb, 0.6 of the rail
Rfb fb vss {240k*rscale} ; 1.5 uA from the rail
Cft sense fb {60f*cscale} ; zero near 17 MHz
Cfb fb vss {5f*cscale} ; holds fb against the pair's gate charge

* bias
Nbias pb pb vdd vdd pmos_slvt nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07 ; the tail's mirror, about 8 to 16 uA over the corners
Rbias pb vss {47k*rscale} ; 10 uA at ss
Cbias pb vdd {50f*cscale} ; holds the tail's gate to vdd above the amplifier's bandwidth

* error amplifier, pmos pair into an nmos mirror
* The output o1 is referred to vss, so vdd's noise reaches the second stage only through the
* pair's tail, which both sides share.
Ntail tail pb vdd vdd pmos_slvt nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07 ; 5 uA a side
Nina oa vref tail vdd pmos_slvt nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07 ; 0.5 uA a fin, near weak inversion for gain
Ninb o1 fb tail vdd pmos_slvt nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07 ; 0.5 uA a fin, near weak inversion for gain
Nlda oa oa vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; lvt lifts o1 to 0.25 V, so the mirror's drain sits in saturation
Nldb o1 oa vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; lvt lifts o1 to 0.25 V, so the mirror's drain sits in saturation

* gate driver
* The pass device's gate is the drain of a pmos diode on vdd, so it follows vdd and the pass
* device's Vsg holds above the loop's bandwidth.
Nst2 pg o1 vss vss nmos_lvt nfin=20 asej=2.38e-14 adej=2.38e-14 psej=1.168e-06 pdej=1.168e-06 ; five times the mirror, 25 uA
Nmd pg pg vdd vdd pmos_slvt nfin=50 asej=5.95e-14 adej=5.95e-14 psej=2.788e-06 pdej=2.788e-06 ; a 48th of the pass device, gate pole near 1 GHz

* pass device
* Weak inversion keeps its drain conductance at a fifth of its gm with 95 mV across it at ss.
Npass vreg pg vdd vdd pmos_slvt nfin=2400 asej=2.856e-12 adej=2.856e-12 psej=1.297e-04 pdej=1.297e-04 ; about 0.4 uA a fin for the clock path's 0.9 mA at ss

* decoupling
* The rail's capacitor carries the rejection above the loop's crossover, 180 to 460 MHz.
Rdec vreg dec {1*rscale} ; the decap array's channel resistance, a zero near 800 MHz
Cdec dec vss {200p*cscale} ; 10000 um2 of nmos decap at 20 fF/um2 (0.067 fF a fin under a 27 by 54 nm gate, half the area usable)

* wire loads
Cw_ra ra vss {0.15f*wirescale}
Cw_vref vref vss {0.15f*wirescale}
Cw_fb fb vss {0.15f*wirescale}
Cw_pb pb vss {0.15f*wirescale}
Cw_tail tail vss {0.15f*wirescale}
Cw_oa oa vss {0.15f*wirescale}
Cw_o1 o1 vss {0.15f*wirescale}
Cw_pg pg vss {0.15f*wirescale}
Cw_dec dec vss {0.15f*wirescale}
.ends clk_ldo
