* a MOS line with no gate length
.subckt cell a b vdd vss
X0 a b vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u
.ends
