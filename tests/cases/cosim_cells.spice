* cells with a sequencer of two kit flip-flops in an included file
.subckt top_gate a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
.ends
.include cosim_sequencer.spice
