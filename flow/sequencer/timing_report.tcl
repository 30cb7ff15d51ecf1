# Routed timing of the sequencer at one Liberty corner, with the 5 % derate
read_db $::env(FIGURES_ODB)
read_liberty $::env(FIGURES_LIBERTY)
read_sdc $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FIGURES_SPEF)

sta::redirect_file_begin $::env(FIGURES_REPORT)
puts "corner $::env(FIGURES_CORNER)"
puts "liberty $::env(FIGURES_LIBERTY)"
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end
