* a MOS line whose sizes are cut off after 'ad'
.subckt cell a b vdd vss
X0 a b vss vss sg13_lv_nmos ad=0.95p pd=5.38u as ps=5.38u w=5u l=2u
.ends
