* CRDW wire bias
.subckt crdw_bias dp dn wp wn vdd vss

* load resistors to the centre tap
Rlp wp vm {2k*rscale} ; a quarter of Rp at code 4, as Cs is of the wire's load
Rln wn vm {2k*rscale} ; a quarter of Rp at code 4, as Cs is of the wire's load

* transconductor on the driver outputs
* With dp and dn apart, exactly one branch conducts and holds the tap near
* mid-supply. In idle both pull-ups conduct, so the tap rises and keeps the
* wires' common mode where data left it.
Nga_p vm dn vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; twice the pull-down, centres the wires with Rp
Nga_n vm dp vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; minimum, sets the branch current
Ngb_p vm dp vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; twice the pull-down, centres the wires with Rp
Ngb_n vm dn vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; minimum, sets the branch current

* idle pull-up, conducts only with dp and dn both low
Nsp vs dp vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; 2 fins lift idle to 37 mV under the data's common mode at the far end at tt (idle bench)
Nsn vm dn vs vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; 2 fins lift idle to 37 mV under the data's common mode at the far end at tt (idle bench)

* wire loads
Cw_vm vm vss {0.15f*wirescale}
Cw_vs vs vss {0.15f*wirescale}
.ends crdw_bias
