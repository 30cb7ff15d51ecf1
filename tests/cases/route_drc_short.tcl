# Writes route_drc_eleven.rpt: check_drc on a routed sequencer with a Metal2
# stripe of a new net drawn across one flip-flop, which shorts or crowds
# eleven wires. Run as FIGURES_ODB=.../6_final.odb openroad -no_init -exit THIS
read_db $::env(FIGURES_ODB)
set block [ord::get_db_block]

foreach candidate [$block getInsts] {
    if { [[$candidate getMaster] getName] == "sg13g2_dfrbpq_1" } {
        set flop $candidate
    }
}
set box [$flop getBBox]
set middle [expr {([$box yMin] + [$box yMax]) / 2}]

set net [odb::dbNet_create $block extra_short]
$net setSpecial
set wire [odb::dbSWire_create $net ROUTED]
odb::dbSBox_create $wire [[ord::get_db_tech] findLayer Metal2] \
    [$box xMin] $middle [$box xMax] [expr {$middle + 400}] STRIPE

drt::check_drc -output_file route_drc_eleven.rpt
