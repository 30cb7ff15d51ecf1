* a two-stage shift register of kit flip-flops and one gate
.subckt seq clk rb q2 vdd vss
x1 q1 clk vdd rb vdd vss sg13g2_dfrbpq_1
x2 q2 clk q1 rb vdd
+ vss sg13g2_dfrbpq_1
x3 q1b q1 vdd vss sg13g2_inv_1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN1 Q CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN2 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN3 Q RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
