* Switched-load clock delay

.subckt clk_dly inp inn outp outn c0 c1 c2 c3 c4 c5 vreg vdd vss

* Each stage carries one slot switched by c5 and one slot of a lower bit, so every bit
* spreads over stages of both parities. The chains run on the regulated rail vreg and only
* the output stage on vdd, which restores the clock's swing for the slicers and the divider.
* On the rail, about 0.1 V below vdd, lvt stages took 93 ps for four stages at ss, and more
* than 100 ps with doubled wire loads, so the chains are slvt. The slots were then scaled for
* the range at ff with doubled wire loads and fitted on the carry steps at ss and tt: c0 1.04 fF,
* c1 2.36, c2 2.07, c3 2.08, c4 1.96 and c5 2.00.

* chain inp to outp
* stage 1
Npu_p1 p1 inp vreg vreg pmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; 4 fins, the most the input may present
Npd_p1 p1 inp vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; 4 fins, the most the input may present
Cw_p1 p1 vss {0.15f*wirescale}
Cs_p1_s5 p1 p1_s5 {2f*cscale}
Nsw_p1_s5 p1_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p1_s5 p1_s5 vss {0.15f*wirescale}
Cs_p1_s0 p1 p1_s0 {1.04f*cscale}
Nsw_p1_s0 p1_s0 c0 vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the width for half a slot
Cw_p1_s0 p1_s0 vss {0.15f*wirescale}
* stage 2
Npu_p2 p2 p1 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p2 p2 p1 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p2 p2 vss {0.15f*wirescale}
Cs_p2_s5 p2 p2_s5 {2f*cscale}
Nsw_p2_s5 p2_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p2_s5 p2_s5 vss {0.15f*wirescale}
Cs_p2_s4 p2 p2_s4 {1.96f*cscale}
Nsw_p2_s4 p2_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p2_s4 p2_s4 vss {0.15f*wirescale}
* stage 3
Npu_p3 p3 p2 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p3 p3 p2 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p3 p3 vss {0.15f*wirescale}
Cs_p3_s5 p3 p3_s5 {2f*cscale}
Nsw_p3_s5 p3_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p3_s5 p3_s5 vss {0.15f*wirescale}
Cs_p3_s4 p3 p3_s4 {1.96f*cscale}
Nsw_p3_s4 p3_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p3_s4 p3_s4 vss {0.15f*wirescale}
* stage 4
Npu_p4 p4 p3 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p4 p4 p3 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p4 p4 vss {0.15f*wirescale}
Cs_p4_s5 p4 p4_s5 {2f*cscale}
Nsw_p4_s5 p4_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p4_s5 p4_s5 vss {0.15f*wirescale}
Cs_p4_s3 p4 p4_s3 {2.08f*cscale}
Nsw_p4_s3 p4_s3 c3 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p4_s3 p4_s3 vss {0.15f*wirescale}
* stage 5
Npu_p5 p5 p4 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p5 p5 p4 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p5 p5 vss {0.15f*wirescale}
Cs_p5_s5 p5 p5_s5 {2f*cscale}
Nsw_p5_s5 p5_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p5_s5 p5_s5 vss {0.15f*wirescale}
Cs_p5_s3 p5 p5_s3 {2.08f*cscale}
Nsw_p5_s3 p5_s3 c3 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p5_s3 p5_s3 vss {0.15f*wirescale}
* stage 6
Npu_p6 p6 p5 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p6 p6 p5 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p6 p6 vss {0.15f*wirescale}
Cs_p6_s5 p6 p6_s5 {2f*cscale}
Nsw_p6_s5 p6_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p6_s5 p6_s5 vss {0.15f*wirescale}
Cs_p6_s4 p6 p6_s4 {1.96f*cscale}
Nsw_p6_s4 p6_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p6_s4 p6_s4 vss {0.15f*wirescale}
* stage 7
Npu_p7 p7 p6 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p7 p7 p6 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p7 p7 vss {0.15f*wirescale}
Cs_p7_s5 p7 p7_s5 {2f*cscale}
Nsw_p7_s5 p7_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p7_s5 p7_s5 vss {0.15f*wirescale}
Cs_p7_s4 p7 p7_s4 {1.96f*cscale}
Nsw_p7_s4 p7_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p7_s4 p7_s4 vss {0.15f*wirescale}
* stage 8
Npu_p8 p8 p7 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p8 p8 p7 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p8 p8 vss {0.15f*wirescale}
Cs_p8_s5 p8 p8_s5 {2f*cscale}
Nsw_p8_s5 p8_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p8_s5 p8_s5 vss {0.15f*wirescale}
Cs_p8_s2 p8 p8_s2 {2.07f*cscale}
Nsw_p8_s2 p8_s2 c2 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p8_s2 p8_s2 vss {0.15f*wirescale}
* stage 9
Npu_p9 p9 p8 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p9 p9 p8 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p9 p9 vss {0.15f*wirescale}
Cs_p9_s5 p9 p9_s5 {2f*cscale}
Nsw_p9_s5 p9_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p9_s5 p9_s5 vss {0.15f*wirescale}
Cs_p9_s2 p9 p9_s2 {2.07f*cscale}
Nsw_p9_s2 p9_s2 c2 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p9_s2 p9_s2 vss {0.15f*wirescale}
* stage 10
Npu_p10 p10 p9 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p10 p10 p9 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p10 p10 vss {0.15f*wirescale}
Cs_p10_s5 p10 p10_s5 {2f*cscale}
Nsw_p10_s5 p10_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p10_s5 p10_s5 vss {0.15f*wirescale}
Cs_p10_s4 p10 p10_s4 {1.96f*cscale}
Nsw_p10_s4 p10_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p10_s4 p10_s4 vss {0.15f*wirescale}
* stage 11
Npu_p11 p11 p10 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p11 p11 p10 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p11 p11 vss {0.15f*wirescale}
Cs_p11_s5 p11 p11_s5 {2f*cscale}
Nsw_p11_s5 p11_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p11_s5 p11_s5 vss {0.15f*wirescale}
Cs_p11_s4 p11 p11_s4 {1.96f*cscale}
Nsw_p11_s4 p11_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p11_s4 p11_s4 vss {0.15f*wirescale}
* stage 12
Npu_p12 p12 p11 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p12 p12 p11 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p12 p12 vss {0.15f*wirescale}
Cs_p12_s5 p12 p12_s5 {2f*cscale}
Nsw_p12_s5 p12_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p12_s5 p12_s5 vss {0.15f*wirescale}
Cs_p12_s3 p12 p12_s3 {2.08f*cscale}
Nsw_p12_s3 p12_s3 c3 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p12_s3 p12_s3 vss {0.15f*wirescale}
* stage 13
Npu_p13 p13 p12 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p13 p13 p12 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p13 p13 vss {0.15f*wirescale}
Cs_p13_s5 p13 p13_s5 {2f*cscale}
Nsw_p13_s5 p13_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p13_s5 p13_s5 vss {0.15f*wirescale}
Cs_p13_s3 p13 p13_s3 {2.08f*cscale}
Nsw_p13_s3 p13_s3 c3 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p13_s3 p13_s3 vss {0.15f*wirescale}
* stage 14
Npu_p14 p14 p13 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p14 p14 p13 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p14 p14 vss {0.15f*wirescale}
Cs_p14_s5 p14 p14_s5 {2f*cscale}
Nsw_p14_s5 p14_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p14_s5 p14_s5 vss {0.15f*wirescale}
Cs_p14_s4 p14 p14_s4 {1.96f*cscale}
Nsw_p14_s4 p14_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p14_s4 p14_s4 vss {0.15f*wirescale}
* stage 15
Npu_p15 p15 p14 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p15 p15 p14 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p15 p15 vss {0.15f*wirescale}
Cs_p15_s5 p15 p15_s5 {2f*cscale}
Nsw_p15_s5 p15_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p15_s5 p15_s5 vss {0.15f*wirescale}
Cs_p15_s4 p15 p15_s4 {1.96f*cscale}
Nsw_p15_s4 p15_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p15_s4 p15_s4 vss {0.15f*wirescale}
* stage 16
Npu_p16 p16 p15 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_p16 p16 p15 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_p16 p16 vss {0.15f*wirescale}
Cs_p16_s5 p16 p16_s5 {2f*cscale}
Nsw_p16_s5 p16_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p16_s5 p16_s5 vss {0.15f*wirescale}
Cs_p16_s1 p16 p16_s1 {2.36f*cscale}
Nsw_p16_s1 p16_s1 c1 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_p16_s1 p16_s1 vss {0.15f*wirescale}

* chain inn to outn
* stage 1
Npu_n1 n1 inn vreg vreg pmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; 4 fins, the most the input may present
Npd_n1 n1 inn vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; 4 fins, the most the input may present
Cw_n1 n1 vss {0.15f*wirescale}
Cs_n1_s5 n1 n1_s5 {2f*cscale}
Nsw_n1_s5 n1_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n1_s5 n1_s5 vss {0.15f*wirescale}
Cs_n1_s0 n1 n1_s0 {1.04f*cscale}
Nsw_n1_s0 n1_s0 c0 vss vss nmos_lvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; half the width for half a slot
Cw_n1_s0 n1_s0 vss {0.15f*wirescale}
* stage 2
Npu_n2 n2 n1 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n2 n2 n1 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n2 n2 vss {0.15f*wirescale}
Cs_n2_s5 n2 n2_s5 {2f*cscale}
Nsw_n2_s5 n2_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n2_s5 n2_s5 vss {0.15f*wirescale}
Cs_n2_s4 n2 n2_s4 {1.96f*cscale}
Nsw_n2_s4 n2_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n2_s4 n2_s4 vss {0.15f*wirescale}
* stage 3
Npu_n3 n3 n2 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n3 n3 n2 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n3 n3 vss {0.15f*wirescale}
Cs_n3_s5 n3 n3_s5 {2f*cscale}
Nsw_n3_s5 n3_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n3_s5 n3_s5 vss {0.15f*wirescale}
Cs_n3_s4 n3 n3_s4 {1.96f*cscale}
Nsw_n3_s4 n3_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n3_s4 n3_s4 vss {0.15f*wirescale}
* stage 4
Npu_n4 n4 n3 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n4 n4 n3 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n4 n4 vss {0.15f*wirescale}
Cs_n4_s5 n4 n4_s5 {2f*cscale}
Nsw_n4_s5 n4_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n4_s5 n4_s5 vss {0.15f*wirescale}
Cs_n4_s3 n4 n4_s3 {2.08f*cscale}
Nsw_n4_s3 n4_s3 c3 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n4_s3 n4_s3 vss {0.15f*wirescale}
* stage 5
Npu_n5 n5 n4 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n5 n5 n4 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n5 n5 vss {0.15f*wirescale}
Cs_n5_s5 n5 n5_s5 {2f*cscale}
Nsw_n5_s5 n5_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n5_s5 n5_s5 vss {0.15f*wirescale}
Cs_n5_s3 n5 n5_s3 {2.08f*cscale}
Nsw_n5_s3 n5_s3 c3 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n5_s3 n5_s3 vss {0.15f*wirescale}
* stage 6
Npu_n6 n6 n5 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n6 n6 n5 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n6 n6 vss {0.15f*wirescale}
Cs_n6_s5 n6 n6_s5 {2f*cscale}
Nsw_n6_s5 n6_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n6_s5 n6_s5 vss {0.15f*wirescale}
Cs_n6_s4 n6 n6_s4 {1.96f*cscale}
Nsw_n6_s4 n6_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n6_s4 n6_s4 vss {0.15f*wirescale}
* stage 7
Npu_n7 n7 n6 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n7 n7 n6 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n7 n7 vss {0.15f*wirescale}
Cs_n7_s5 n7 n7_s5 {2f*cscale}
Nsw_n7_s5 n7_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n7_s5 n7_s5 vss {0.15f*wirescale}
Cs_n7_s4 n7 n7_s4 {1.96f*cscale}
Nsw_n7_s4 n7_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n7_s4 n7_s4 vss {0.15f*wirescale}
* stage 8
Npu_n8 n8 n7 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n8 n8 n7 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n8 n8 vss {0.15f*wirescale}
Cs_n8_s5 n8 n8_s5 {2f*cscale}
Nsw_n8_s5 n8_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n8_s5 n8_s5 vss {0.15f*wirescale}
Cs_n8_s2 n8 n8_s2 {2.07f*cscale}
Nsw_n8_s2 n8_s2 c2 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n8_s2 n8_s2 vss {0.15f*wirescale}
* stage 9
Npu_n9 n9 n8 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n9 n9 n8 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n9 n9 vss {0.15f*wirescale}
Cs_n9_s5 n9 n9_s5 {2f*cscale}
Nsw_n9_s5 n9_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n9_s5 n9_s5 vss {0.15f*wirescale}
Cs_n9_s2 n9 n9_s2 {2.07f*cscale}
Nsw_n9_s2 n9_s2 c2 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n9_s2 n9_s2 vss {0.15f*wirescale}
* stage 10
Npu_n10 n10 n9 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n10 n10 n9 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n10 n10 vss {0.15f*wirescale}
Cs_n10_s5 n10 n10_s5 {2f*cscale}
Nsw_n10_s5 n10_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n10_s5 n10_s5 vss {0.15f*wirescale}
Cs_n10_s4 n10 n10_s4 {1.96f*cscale}
Nsw_n10_s4 n10_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n10_s4 n10_s4 vss {0.15f*wirescale}
* stage 11
Npu_n11 n11 n10 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n11 n11 n10 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n11 n11 vss {0.15f*wirescale}
Cs_n11_s5 n11 n11_s5 {2f*cscale}
Nsw_n11_s5 n11_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n11_s5 n11_s5 vss {0.15f*wirescale}
Cs_n11_s4 n11 n11_s4 {1.96f*cscale}
Nsw_n11_s4 n11_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n11_s4 n11_s4 vss {0.15f*wirescale}
* stage 12
Npu_n12 n12 n11 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n12 n12 n11 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n12 n12 vss {0.15f*wirescale}
Cs_n12_s5 n12 n12_s5 {2f*cscale}
Nsw_n12_s5 n12_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n12_s5 n12_s5 vss {0.15f*wirescale}
Cs_n12_s3 n12 n12_s3 {2.08f*cscale}
Nsw_n12_s3 n12_s3 c3 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n12_s3 n12_s3 vss {0.15f*wirescale}
* stage 13
Npu_n13 n13 n12 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n13 n13 n12 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n13 n13 vss {0.15f*wirescale}
Cs_n13_s5 n13 n13_s5 {2f*cscale}
Nsw_n13_s5 n13_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n13_s5 n13_s5 vss {0.15f*wirescale}
Cs_n13_s3 n13 n13_s3 {2.08f*cscale}
Nsw_n13_s3 n13_s3 c3 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n13_s3 n13_s3 vss {0.15f*wirescale}
* stage 14
Npu_n14 n14 n13 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n14 n14 n13 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n14 n14 vss {0.15f*wirescale}
Cs_n14_s5 n14 n14_s5 {2f*cscale}
Nsw_n14_s5 n14_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n14_s5 n14_s5 vss {0.15f*wirescale}
Cs_n14_s4 n14 n14_s4 {1.96f*cscale}
Nsw_n14_s4 n14_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n14_s4 n14_s4 vss {0.15f*wirescale}
* stage 15
Npu_n15 n15 n14 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n15 n15 n14 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n15 n15 vss {0.15f*wirescale}
Cs_n15_s5 n15 n15_s5 {2f*cscale}
Nsw_n15_s5 n15_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n15_s5 n15_s5 vss {0.15f*wirescale}
Cs_n15_s4 n15 n15_s4 {1.96f*cscale}
Nsw_n15_s4 n15_s4 c4 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n15_s4 n15_s4 vss {0.15f*wirescale}
* stage 16
Npu_n16 n16 n15 vreg vreg pmos_slvt nfin=5 asej=5.95e-15 adej=5.95e-15 psej=3.58e-07 pdej=3.58e-07 ; 5 fins balance rise and fall at ss
Npd_n16 n16 n15 vss vss nmos_slvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; sets the delay per fF of the slots
Cw_n16 n16 vss {0.15f*wirescale}
Cs_n16_s5 n16 n16_s5 {2f*cscale}
Nsw_n16_s5 n16_s5 c5 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n16_s5 n16_s5 vss {0.15f*wirescale}
Cs_n16_s1 n16 n16_s1 {2.36f*cscale}
Nsw_n16_s1 n16_s1 c1 vss vss nmos_lvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; on-resistance adds little to the slot's charging time
Cw_n16_s1 n16_s1 vss {0.15f*wirescale}

* output buffers
* The last stage is on vdd. Its pull-up sees about 0.1 V across its gate while pb is high,
* which leaks 4.4 uA a side at ss and 1.4 uA at tt, against the clock path's 1 mA.
Npu_pb pb p16 vreg vreg pmos_slvt nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07 ; a fast edge into the level restorer, whose trip moves with vdd
Npd_pb pb p16 vss vss nmos_slvt nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07 ; a fast edge into the level restorer, whose trip moves with vdd
Cw_pb pb vss {0.15f*wirescale}
Npu_outp outp pb vdd vdd pmos_slvt nfin=18 asej=2.142e-14 adej=2.142e-14 psej=1.06e-06 pdej=1.06e-06 ; slvt and strong, so vdd moves its edge by 0.02 ps/mV or less
Npd_outp outp pb vss vss nmos_slvt nfin=28 asej=3.332e-14 adej=3.332e-14 psej=1.6e-06 pdej=1.6e-06 ; its gate reaches only vreg, so 28 fins match the pull-up's fall to rise
Cw_outp outp vss {0.15f*wirescale}
Npu_nb nb n16 vreg vreg pmos_slvt nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07 ; a fast edge into the level restorer, whose trip moves with vdd
Npd_nb nb n16 vss vss nmos_slvt nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07 ; a fast edge into the level restorer, whose trip moves with vdd
Cw_nb nb vss {0.15f*wirescale}
Npu_outn outn nb vdd vdd pmos_slvt nfin=18 asej=2.142e-14 adej=2.142e-14 psej=1.06e-06 pdej=1.06e-06 ; slvt and strong, so vdd moves its edge by 0.02 ps/mV or less
Npd_outn outn nb vss vss nmos_slvt nfin=28 asej=3.332e-14 adej=3.332e-14 psej=1.6e-06 pdej=1.6e-06 ; its gate reaches only vreg, so 28 fins match the pull-up's fall to rise
Cw_outn outn vss {0.15f*wirescale}

* cross-coupled pairs that hold the chains complementary
Nxu_p4 n4 p4 vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_p4 n4 p4 vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxu_n4 p4 n4 vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_n4 p4 n4 vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxu_p8 n8 p8 vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_p8 n8 p8 vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxu_n8 p8 n8 vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_n8 p8 n8 vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxu_p11 n11 p11 vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_p11 n11 p11 vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxu_n11 p11 n11 vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_n11 p11 n11 vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxu_p15 n15 p15 vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_p15 n15 p15 vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxu_n15 p15 n15 vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_n15 p15 n15 vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxu_pb nb pb vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_pb nb pb vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxu_nb pb nb vreg vreg pmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains
Nxd_nb pb nb vss vss nmos_slvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; averages the edges of the two chains

.ends clk_dly
