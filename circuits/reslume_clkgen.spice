* placeholder
.subckt reslume_clkgen clk pd run clk_seq phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cmp_clk vdd vss
.ends
