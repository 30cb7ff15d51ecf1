# Synthesis of the power-up sequencer to the kit's standard cells
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# the sequencer bench synthesises its own copy into its work folder
set out build/sequencer
if {[info exists ::env(SEQUENCER_OUT)]} { set out $::env(SEQUENCER_OUT) }

# Only single-drive cells and the flip-flop without Q_N, which is the
# smallest one with an asynchronous reset (32 transistors).
set dont_use {}
foreach cell {*_2 *_4 *_8 *_16 sg13g2_dfrbp_1 sg13g2_sdf* sg13g2_dl* sg13g2_mux*} {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_slang rtl/reslume_sequencer.sv
hierarchy -check -top reslume_sequencer

# The stage register is a plain shift chain, so keep FSM recoding away from it.
synth -top reslume_sequencer -flatten -nofsm
dfflibmap -liberty $liberty {*}$dont_use
opt_merge
abc -liberty $liberty {*}$dont_use
opt_clean -purge
check -assert

tee -o $out/stat.txt stat -liberty $liberty
write_json $out/reslume_sequencer.json
write_verilog -noattr $out/reslume_sequencer.v
