* One bit of the sequencer's register as XSPICE event models, for the density
* bench's mismatch-sample runs alone. It stands in for the kit flip-flop
* sg13g2_dfrbpq_1 with the same pins, and does what the RTL's always_ff does
* (rtl/reslume_sequencer.sv): q takes d on a rising clk, and is cleared at once
* while reset_b is low (bias_en low, that is PD high). The sequencer's gates stay
* kit transistors, so every net that reaches an analog block is still driven by
* a transistor; the bridges below touch only the flip-flops' own pins.
* The corner runs, power, restart and clkgen keep the transistor flip-flops.
.subckt reslume_register_cosim q clk d reset_b vdd vss
* input pins as the typical Liberty gives them (CLK 2.77 fF, D 1.42 fF,
* RESET_B 5.09 fF), so that clk_seq, run and bias_en keep their load
cclk clk vss 2.8f
cd d vss 1.4f
crb reset_b vss 5.1f
* one threshold at half the supply, so a pin is 0 or 1, never unknown, and
* read at once (the bridge's own default delay is 1 ns)
a_in [d clk reset_b] [d_dig clk_dig reset_b_dig] reslume_register_in
a_reset reset_b_dig reset_dig reslume_register_not
a_bit d_dig clk_dig null reset_dig q_dig null reslume_register_bit
* q driven rail to rail in 100 ps, about the kit cell's output edge at the
* gates' load
a_out [q_dig] [q] reslume_register_out
* delays as the typical Liberty at a light load: CLK to Q 0.20 ns, RESET_B to
* Q 0.27 ns, with d_dff's own output delay (1 ns by default) taken out; the
* inverter only turns the active-low pin into d_dff's reset
.model reslume_register_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model reslume_register_not d_inverter(rise_delay=1p fall_delay=1p)
.model reslume_register_bit d_dff(clk_delay=200p reset_delay=270p rise_delay=1p fall_delay=1p ic=0)
.model reslume_register_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.ends
