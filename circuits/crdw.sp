* Capacitive-resistively driven wire
.subckt crdw dp dn wp wn rp0 rp1 rp2 vdd vss

* source resistance
* The route is unterminated at both ends, so the source must look resistive
* or the far end overshoots by 40% or more and rings for a UI. 100 ohm on
* top of the driver's 70 to 100 ohm damps it and still charges Cs within a UI.
Rsp dp xp {100*rscale}
Rsn dn xn {100*rscale}

* series capacitors
Csp xp wp {0.25p*cscale} ; 0.2 VDD on the 1 pF of route, pads and receiver
Csn xn wn {0.25p*cscale} ; 0.2 VDD on the 1 pF of route, pads and receiver

* code complements
Nrb0_p rpb0 rp0 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; static control, minimum size
Nrb0_n rpb0 rp0 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; static control, minimum size
Nrb1_p rpb1 rp1 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; static control, minimum size
Nrb1_n rpb1 rp1 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; static control, minimum size
Nrb2_p rpb2 rp2 vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; static control, minimum size
Nrb2_n rpb2 rp2 vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; static control, minimum size

* shunt resistor Rp, wp side
* A fixed gate in series with the coded gates keeps the shared node driven
* whatever the code, so no node floats at the operating point.
Nrfp_n mp vdd xp vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; fixed part, sets the top of the range
Nrfp_p mp vss xp vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; fixed part, sets the top of the range
Nrp0_n wp rp0 mp vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; code weight 1
Nrp0_p wp rpb0 mp vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; code weight 1
Nrp1_n wp rp1 mp vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; code weight 2
Nrp1_p wp rpb1 mp vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; code weight 2
Nrp2_n wp rp2 mp vss nmos_rvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; code weight 4
Nrp2_p wp rpb2 mp vdd pmos_rvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; code weight 4

* shunt resistor Rp, wn side
Nrfn_n mn vdd xn vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; fixed part, sets the top of the range
Nrfn_p mn vss xn vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; fixed part, sets the top of the range
Nrn0_n wn rp0 mn vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; code weight 1
Nrn0_p wn rpb0 mn vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; code weight 1
Nrn1_n wn rp1 mn vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; code weight 2
Nrn1_p wn rpb1 mn vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; code weight 2
Nrn2_n wn rp2 mn vss nmos_rvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; code weight 4
Nrn2_p wn rpb2 mn vdd pmos_rvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; code weight 4

* wire loads
Cw_xp xp vss {0.15f*wirescale}
Cw_xn xn vss {0.15f*wirescale}
Cw_mp mp vss {0.15f*wirescale}
Cw_mn mn vss {0.15f*wirescale}
Cw_rpb0 rpb0 vss {0.15f*wirescale}
Cw_rpb1 rpb1 vss {0.15f*wirescale}
Cw_rpb2 rpb2 vss {0.15f*wirescale}
Cw_wp wp vss {0.15f*wirescale}
Cw_wn wn vss {0.15f*wirescale}
.ends crdw
