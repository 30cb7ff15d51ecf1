# Design-rule check of the routed sequencer
read_db $::env(FIGURES_ODB)
drt::check_drc -output_file $::env(FIGURES_DRC)

set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" } {
    error "check_drc left no DRC marker category"
}
set count [$category getMarkerCount]
set report [open $::env(FIGURES_REPORT) w]
puts $report "check_drc markers $count"
close $report
