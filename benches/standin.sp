* Bench stand-in cells

* two-stage buffer
.subckt buffer a y vdd vss
Nfirst_n middle a vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; input stage of the kit BUFx2
Nfirst_p middle a vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; input stage of the kit BUFx2
Nsecond_n y middle vss vss nmos_rvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 ; output stage of the kit BUFx2
Nsecond_p y middle vdd vdd pmos_rvt nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07 ; output stage of the kit BUFx2
.ends buffer

* gate load of a logic input
.subckt gate_load a vdd vss
Nload_p out a vdd vdd pmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07 ; the kit DFFHQNx1 D input, about an sr_latch input
Nload_n out a vss vss nmos_rvt nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07 ; the kit DFFHQNx1 D input, about an sr_latch input
Cw_out out vss {0.15f*wirescale}
.ends gate_load

* inverters
.subckt inverter_2fin a y vdd vss
Nup y a vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; light load on the net it reads
Ndown y a vss vss nmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; light load on the net it reads
.ends inverter_2fin
.subckt inverter_4fin a y vdd vss
Nup y a vdd vdd pmos_rvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; second clock stage, drives div2 and the StrongARM clock
Ndown y a vss vss nmos_rvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; second clock stage, drives div2 and the StrongARM clock
.ends inverter_4fin

* two-input NAND
.subckt nand a b y vdd vss
Nup_a y a vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; as the 2-fin inverter
Nup_b y b vdd vdd pmos_rvt nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07 ; as the 2-fin inverter
Ndown_a y a middle vss nmos_rvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; doubled for the two-device stack
Ndown_b middle b vss vss nmos_rvt nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07 ; doubled for the two-device stack
Cw_y y vss {0.15f*wirescale}
.ends nand

* StrongARM
* Both outputs are high while ck is low. After ck rises, outn falls if din is high,
* else outp falls. din must hold while ck is high.
.subckt strongarm ck din outp outn vdd vss
Xinvert din dinb vdd vss inverter_2fin
Xfall_n ck din outn vdd vss nand
Xfall_p ck dinb outp vdd vss nand
.ends strongarm

* clock driver for the 64 clk_dly instances, merged
.subckt clock_driver a y vdd vss
Nup y a vdd vdd pmos_lvt nfin=128 asej=1.52e-13 adej=1.52e-13 psej=7e-06 pdej=7e-06 ; 2 fins for each instance
Ndown y a vss vss nmos_lvt nfin=96 asej=1.14e-13 adej=1.14e-13 psej=5.27e-06 pdej=5.27e-06 ; 1.5 fins for each instance
.ends clock_driver
