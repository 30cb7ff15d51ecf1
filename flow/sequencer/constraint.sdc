# Power-up sequencer timing
current_design reslume_sequencer

# clock
# The modulator clock is 512 kHz (1953.125 ns). The flip-flops are clocked by
# the clock generator's buffered copy of it, and we time that at 20 ns. Run,
# int_rst and ready then settle within 1 % of a period after each edge, and the
# margin also covers the latency of the clock gate ahead of the buffer.
create_clock -name CLK -period 20 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks CLK]
set_input_transition 0.2 [all_inputs]

# PD is asynchronous to CLK. stage[0] resynchronises its release and the paths
# from PD to the outputs go straight to analog switches, so nothing from PD is
# timed against CLK.
set_input_delay 0 -clock CLK [get_ports pd]
set_false_path -from [get_ports pd]

# outputs into the clock generator and the analog switches
set_output_delay 4 -clock CLK [all_outputs]
set_load 0.02 [all_outputs]

# 5 % on-chip variation at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
