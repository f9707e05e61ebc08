* clk_ldo behavioural twin
.subckt clk_ldo vreg sense vdd vss
* 0.85 of vdd behind 1 ohm, with the cell's decoupling
Breg src vss V = 0.85*v(vdd,vss)
Rout src vreg 1
Cdec vreg vss 200p
Rsense sense vss 1g
.ends clk_ldo
