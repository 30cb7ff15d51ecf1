* an integrator that no configuration lists, simulated as its schematic
.subckt int a b vdd vss
xm a b vss vss sg13_lv_nmos w=1u l=1u
.ends
