* Interposer route, 3 mm, eight wires

* One sixteenth of the route, eight coupled wires on tracks 1 to 8
.subckt interposer_section i1 i2 i3 i4 i5 i6 i7 i8 o1 o2 o3 o4 o5 o6 o7 o8 gnd
.param seg=0.1875 ; section length, mm

* conductor, per mm
.param rdc=7.028 ; fitted for 3.00 dB SDD21 at 8 GHz
.param lext=0.32n ; 0.43 nH/mm with the internal inductance at 8 GHz
* The three skin branches in parallel give rdc at DC and follow
* rdc*sqrt(1+j*f/4GHz) within 8% up to 40 GHz.
.param ra={2.530*rdc*seg} fa=3g
.param rb={2.449*rdc*seg} fb=15g
.param rc={5.091*rdc*seg} fc=100g

* capacitance, per mm
.param cwire=0.2p ; every wire, all couplings included
.param cpair=0.03p ; 15% to the other wire of the pair
.param cadj=0.02p ; 10% to the adjacent wire of the next pair
.param cgin=0.15p cgout=0.17p ; outer tracks have one neighbour only
* dielectric branches, loss tangent 0.01 within 12% from 1 to 40 GHz
.param cda={0.0191*cwire*seg} fda=1.5g
.param cdb={0.0192*cwire*seg} fdb=25g

* inductive coupling
.param kpair=0.18 ; above the capacitive share, the passivation over the wires has a lower permittivity
.param kadj=0.12 ; likewise above 10%
.param knext=0.05 ; two tracks apart, farther ones are left out

* track 1
Lx1 i1 x1 {lext*seg}
Ra1 x1 s1a {ra}
La1 s1a o1 {ra/(6.2832*fa)}
Rb1 x1 s1b {rb}
Lb1 s1b o1 {rb/(6.2832*fb)}
Rc1 x1 s1c {rc}
Lc1 s1c o1 {rc/(6.2832*fc)}
Cg1 o1 gnd {cgout*seg}
Rd1 o1 d1a {1/(6.2832*fda*cda)}
Cd1 d1a gnd {cda}
Re1 o1 d1b {1/(6.2832*fdb*cdb)}
Ce1 d1b gnd {cdb}

* track 2
Lx2 i2 x2 {lext*seg}
Ra2 x2 s2a {ra}
La2 s2a o2 {ra/(6.2832*fa)}
Rb2 x2 s2b {rb}
Lb2 s2b o2 {rb/(6.2832*fb)}
Rc2 x2 s2c {rc}
Lc2 s2c o2 {rc/(6.2832*fc)}
Cg2 o2 gnd {cgin*seg}
Rd2 o2 d2a {1/(6.2832*fda*cda)}
Cd2 d2a gnd {cda}
Re2 o2 d2b {1/(6.2832*fdb*cdb)}
Ce2 d2b gnd {cdb}

* track 3
Lx3 i3 x3 {lext*seg}
Ra3 x3 s3a {ra}
La3 s3a o3 {ra/(6.2832*fa)}
Rb3 x3 s3b {rb}
Lb3 s3b o3 {rb/(6.2832*fb)}
Rc3 x3 s3c {rc}
Lc3 s3c o3 {rc/(6.2832*fc)}
Cg3 o3 gnd {cgin*seg}
Rd3 o3 d3a {1/(6.2832*fda*cda)}
Cd3 d3a gnd {cda}
Re3 o3 d3b {1/(6.2832*fdb*cdb)}
Ce3 d3b gnd {cdb}

* track 4
Lx4 i4 x4 {lext*seg}
Ra4 x4 s4a {ra}
La4 s4a o4 {ra/(6.2832*fa)}
Rb4 x4 s4b {rb}
Lb4 s4b o4 {rb/(6.2832*fb)}
Rc4 x4 s4c {rc}
Lc4 s4c o4 {rc/(6.2832*fc)}
Cg4 o4 gnd {cgin*seg}
Rd4 o4 d4a {1/(6.2832*fda*cda)}
Cd4 d4a gnd {cda}
Re4 o4 d4b {1/(6.2832*fdb*cdb)}
Ce4 d4b gnd {cdb}

* track 5
Lx5 i5 x5 {lext*seg}
Ra5 x5 s5a {ra}
La5 s5a o5 {ra/(6.2832*fa)}
Rb5 x5 s5b {rb}
Lb5 s5b o5 {rb/(6.2832*fb)}
Rc5 x5 s5c {rc}
Lc5 s5c o5 {rc/(6.2832*fc)}
Cg5 o5 gnd {cgin*seg}
Rd5 o5 d5a {1/(6.2832*fda*cda)}
Cd5 d5a gnd {cda}
Re5 o5 d5b {1/(6.2832*fdb*cdb)}
Ce5 d5b gnd {cdb}

* track 6
Lx6 i6 x6 {lext*seg}
Ra6 x6 s6a {ra}
La6 s6a o6 {ra/(6.2832*fa)}
Rb6 x6 s6b {rb}
Lb6 s6b o6 {rb/(6.2832*fb)}
Rc6 x6 s6c {rc}
Lc6 s6c o6 {rc/(6.2832*fc)}
Cg6 o6 gnd {cgin*seg}
Rd6 o6 d6a {1/(6.2832*fda*cda)}
Cd6 d6a gnd {cda}
Re6 o6 d6b {1/(6.2832*fdb*cdb)}
Ce6 d6b gnd {cdb}

* track 7
Lx7 i7 x7 {lext*seg}
Ra7 x7 s7a {ra}
La7 s7a o7 {ra/(6.2832*fa)}
Rb7 x7 s7b {rb}
Lb7 s7b o7 {rb/(6.2832*fb)}
Rc7 x7 s7c {rc}
Lc7 s7c o7 {rc/(6.2832*fc)}
Cg7 o7 gnd {cgin*seg}
Rd7 o7 d7a {1/(6.2832*fda*cda)}
Cd7 d7a gnd {cda}
Re7 o7 d7b {1/(6.2832*fdb*cdb)}
Ce7 d7b gnd {cdb}

* track 8
Lx8 i8 x8 {lext*seg}
Ra8 x8 s8a {ra}
La8 s8a o8 {ra/(6.2832*fa)}
Rb8 x8 s8b {rb}
Lb8 s8b o8 {rb/(6.2832*fb)}
Rc8 x8 s8c {rc}
Lc8 s8c o8 {rc/(6.2832*fc)}
Cg8 o8 gnd {cgout*seg}
Rd8 o8 d8a {1/(6.2832*fda*cda)}
Cd8 d8a gnd {cda}
Re8 o8 d8b {1/(6.2832*fdb*cdb)}
Ce8 d8b gnd {cdb}

* mutual capacitance
Cm12 o1 o2 {cpair*seg}
Cm23 o2 o3 {cadj*seg}
Cm34 o3 o4 {cpair*seg}
Cm45 o4 o5 {cadj*seg}
Cm56 o5 o6 {cpair*seg}
Cm67 o6 o7 {cadj*seg}
Cm78 o7 o8 {cpair*seg}

* mutual inductance
K12 Lx1 Lx2 {kpair}
K23 Lx2 Lx3 {kadj}
K34 Lx3 Lx4 {kpair}
K45 Lx4 Lx5 {kadj}
K56 Lx5 Lx6 {kpair}
K67 Lx6 Lx7 {kadj}
K78 Lx7 Lx8 {kpair}
K13 Lx1 Lx3 {knext}
K24 Lx2 Lx4 {knext}
K35 Lx3 Lx5 {knext}
K46 Lx4 Lx6 {knext}
K57 Lx5 Lx7 {knext}
K68 Lx6 Lx8 {knext}
.ends interposer_section

* The route: aggressor pair A on tracks 1-2, the victim on 3-4, aggressor
* pair B on 5-6 and the forwarded clock on 7-8 at the transmitter end. The
* aggressors swap their tracks at 0.75 mm and 2.25 mm and the victim and the
* clock at 1.5 mm, so the coupling of each quarter cancels that of the next.
* Nets are named by signal: ap4 is A+ after section 4, whichever track it is on.
.subckt interposer a_p_tx a_n_tx v_p_tx v_n_tx b_p_tx b_n_tx c_p_tx c_n_tx a_p_rx a_n_rx v_p_rx v_n_rx b_p_rx b_n_rx c_p_rx c_n_rx gnd cpad=150f
* pad and ESD, transmitter end
Cpad_a_p_tx a_p_tx gnd {cpad}
Cpad_a_n_tx a_n_tx gnd {cpad}
Cpad_v_p_tx v_p_tx gnd {cpad}
Cpad_v_n_tx v_n_tx gnd {cpad}
Cpad_b_p_tx b_p_tx gnd {cpad}
Cpad_b_n_tx b_n_tx gnd {cpad}
Cpad_c_p_tx c_p_tx gnd {cpad}
Cpad_c_n_tx c_n_tx gnd {cpad}

* 0 to 0.75 mm, tracks A+ A- V+ V- B+ B- C+ C-
Xs1 a_p_tx a_n_tx v_p_tx v_n_tx b_p_tx b_n_tx c_p_tx c_n_tx ap1 an1 vp1 vn1 bp1 bn1 cp1 cn1 gnd interposer_section
Xs2 ap1 an1 vp1 vn1 bp1 bn1 cp1 cn1 ap2 an2 vp2 vn2 bp2 bn2 cp2 cn2 gnd interposer_section
Xs3 ap2 an2 vp2 vn2 bp2 bn2 cp2 cn2 ap3 an3 vp3 vn3 bp3 bn3 cp3 cn3 gnd interposer_section
Xs4 ap3 an3 vp3 vn3 bp3 bn3 cp3 cn3 ap4 an4 vp4 vn4 bp4 bn4 cp4 cn4 gnd interposer_section

* 0.75 to 1.5 mm, tracks A- A+ V+ V- B- B+ C+ C-
Xs5 an4 ap4 vp4 vn4 bn4 bp4 cp4 cn4 an5 ap5 vp5 vn5 bn5 bp5 cp5 cn5 gnd interposer_section
Xs6 an5 ap5 vp5 vn5 bn5 bp5 cp5 cn5 an6 ap6 vp6 vn6 bn6 bp6 cp6 cn6 gnd interposer_section
Xs7 an6 ap6 vp6 vn6 bn6 bp6 cp6 cn6 an7 ap7 vp7 vn7 bn7 bp7 cp7 cn7 gnd interposer_section
Xs8 an7 ap7 vp7 vn7 bn7 bp7 cp7 cn7 an8 ap8 vp8 vn8 bn8 bp8 cp8 cn8 gnd interposer_section

* 1.5 to 2.25 mm, tracks A+ A- V- V+ B+ B- C- C+
Xs9 ap8 an8 vn8 vp8 bp8 bn8 cn8 cp8 ap9 an9 vn9 vp9 bp9 bn9 cn9 cp9 gnd interposer_section
Xs10 ap9 an9 vn9 vp9 bp9 bn9 cn9 cp9 ap10 an10 vn10 vp10 bp10 bn10 cn10 cp10 gnd interposer_section
Xs11 ap10 an10 vn10 vp10 bp10 bn10 cn10 cp10 ap11 an11 vn11 vp11 bp11 bn11 cn11 cp11 gnd interposer_section
Xs12 ap11 an11 vn11 vp11 bp11 bn11 cn11 cp11 ap12 an12 vn12 vp12 bp12 bn12 cn12 cp12 gnd interposer_section

* 2.25 to 3 mm, tracks A- A+ V- V+ B- B+ C- C+
Xs13 an12 ap12 vn12 vp12 bn12 bp12 cn12 cp12 an13 ap13 vn13 vp13 bn13 bp13 cn13 cp13 gnd interposer_section
Xs14 an13 ap13 vn13 vp13 bn13 bp13 cn13 cp13 an14 ap14 vn14 vp14 bn14 bp14 cn14 cp14 gnd interposer_section
Xs15 an14 ap14 vn14 vp14 bn14 bp14 cn14 cp14 an15 ap15 vn15 vp15 bn15 bp15 cn15 cp15 gnd interposer_section
Xs16 an15 ap15 vn15 vp15 bn15 bp15 cn15 cp15 a_n_rx a_p_rx v_n_rx v_p_rx b_n_rx b_p_rx c_n_rx c_p_rx gnd interposer_section

* pad and ESD, receiver end
Cpad_a_p_rx a_p_rx gnd {cpad}
Cpad_a_n_rx a_n_rx gnd {cpad}
Cpad_v_p_rx v_p_rx gnd {cpad}
Cpad_v_n_rx v_n_rx gnd {cpad}
Cpad_b_p_rx b_p_rx gnd {cpad}
Cpad_b_n_rx b_n_rx gnd {cpad}
Cpad_c_p_rx c_p_rx gnd {cpad}
Cpad_c_n_rx c_n_rx gnd {cpad}
.ends interposer
