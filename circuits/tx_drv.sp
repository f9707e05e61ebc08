* CRDW wire driver
.subckt tx_drv d idle outp outn vdd vss

* idle enable
Nidle_p idle_b idle vdd vdd pmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; static control, minimum size
Nidle_n idle_b idle vss vss nmos_rvt nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07 ; static control, minimum size

* buffer the serialiser output
Nin_p x d vdd vdd pmos_slvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07 ; largest load the serialiser may see
Nin_n x d vss vss nmos_slvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07 ; largest load the serialiser may see
Na_p a x vdd vdd pmos_slvt nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07 ; fanout 3 into the split
Na_n a x vss vss nmos_slvt nfin=7 asej=8.33e-15 adej=8.33e-15 psej=4.66e-07 pdej=4.66e-07 ; fanout 3 into the split

* split into true and complement
* The complement passes through an always-on transmission gate sized to match
* the delay of the inverter on the true side, and the cross-coupled pair pulls
* the two crossings together. Rebalance both if the split is resized.
Nt_p t a vdd vdd pmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 ; drives one NAND and one keeper
Nt_n t a vss vss nmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; drives one NAND and one keeper
Nc_p c vss a vdd pmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; complement lands within 2 ps of the true side
Nc_n c vdd a vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; complement lands within 2 ps of the true side
Nkc_p c t vdd vdd pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; a third of the split inverter
Nkc_n c t vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; a third of the split inverter
Nkt_p t c vdd vdd pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; a third of the split inverter
Nkt_n t c vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; a third of the split inverter

* gate both halves with idle
Ngp_pa gp c vdd vdd pmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; rise matched to the stacked fall
Ngp_pb gp idle_b vdd vdd pmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; holds gp high in idle
Ngp_na gp c gpx vss nmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 ; stack of two, data on top
Ngp_nb gpx idle_b vss vss nmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 ; stack of two
Ngn_pa gn t vdd vdd pmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; rise matched to the stacked fall
Ngn_pb gn idle_b vdd vdd pmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; holds gn high in idle
Ngn_na gn t gnx vss nmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 ; stack of two, data on top
Ngn_nb gnx idle_b vss vss nmos_slvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 ; stack of two

* taper to the wire, outp side
Np1_p p1 gp vdd vdd pmos_slvt nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07 ; taper about 3
Np1_n p1 gp vss vss nmos_slvt nfin=9 asej=1.071e-14 adej=1.071e-14 psej=5.74e-07 pdej=5.74e-07 ; taper about 3
Np2_p p2 p1 vdd vdd pmos_slvt nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 ; taper about 3
Np2_n p2 p1 vss vss nmos_slvt nfin=28 asej=3.332e-14 adej=3.332e-14 psej=1.6e-06 pdej=1.6e-06 ; taper about 3
Np3_p outp p2 vdd vdd pmos_slvt nfin=104 asej=1.238e-13 adej=1.238e-13 psej=5.704e-06 pdej=5.704e-06 ; about 70 ohm, crdw adds the rest of the source impedance
Np3_n outp p2 vss vss nmos_slvt nfin=84 asej=9.996e-14 adej=9.996e-14 psej=4.624e-06 pdej=4.624e-06 ; fall matched to the rise on the Cs load

* taper to the wire, outn side
Nn1_p n1 gn vdd vdd pmos_slvt nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07 ; taper about 3
Nn1_n n1 gn vss vss nmos_slvt nfin=9 asej=1.071e-14 adej=1.071e-14 psej=5.74e-07 pdej=5.74e-07 ; taper about 3
Nn2_p n2 n1 vdd vdd pmos_slvt nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 ; taper about 3
Nn2_n n2 n1 vss vss nmos_slvt nfin=28 asej=3.332e-14 adej=3.332e-14 psej=1.6e-06 pdej=1.6e-06 ; taper about 3
Nn3_p outn n2 vdd vdd pmos_slvt nfin=104 asej=1.238e-13 adej=1.238e-13 psej=5.704e-06 pdej=5.704e-06 ; about 70 ohm, crdw adds the rest of the source impedance
Nn3_n outn n2 vss vss nmos_slvt nfin=84 asej=9.996e-14 adej=9.996e-14 psej=4.624e-06 pdej=4.624e-06 ; fall matched to the rise on the Cs load

* wire loads
Cw_idle_b idle_b vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_a a vss {0.15f*wirescale}
Cw_t t vss {0.15f*wirescale}
Cw_c c vss {0.15f*wirescale}
Cw_gp gp vss {0.15f*wirescale}
Cw_gpx gpx vss {0.15f*wirescale}
Cw_gn gn vss {0.15f*wirescale}
Cw_gnx gnx vss {0.15f*wirescale}
Cw_p1 p1 vss {0.15f*wirescale}
Cw_p2 p2 vss {0.15f*wirescale}
Cw_n1 n1 vss {0.15f*wirescale}
Cw_n2 n2 vss {0.15f*wirescale}
Cw_outp outp vss {0.15f*wirescale}
Cw_outn outn vss {0.15f*wirescale}
.ends tx_drv
