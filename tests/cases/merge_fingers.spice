* a two-stage cell as Magic writes it: fingers, a reversed finger, edge fingers, dummies
.subckt cell inp inn out tail ib vdd vss
X0 tail inp x1 vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X1 tail inp x1 vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X2 x1 inp tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X3 out x1 vss vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=3u pre_layout=0
X4 vss x1 out vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=3u pre_layout=0
X5 out x1 vss vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=3u pre_layout=0
X6 out ib vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0 m=2
X7 out ib vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X8 out ib vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=8u pre_layout=0
X10 vdd vdd vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=8u pre_layout=0
X11 tail tail tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X12 a b vss rsil l=0.2m w=0.5u
X13 out x1 cap_cmim l=8u w=8u
C0 out vss 1.5f
C1 x1 tail 0.2f
.ends
