KIT = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER = build/sequencer

.PHONY: all sequencer sequencer-flow layout pex layout-plot test model datasheet datasheet-tables density mismatch crossings clean

all: sequencer layout pex

sequencer: $(SEQUENCER)/reslume_sequencer.spice $(SEQUENCER)/reslume_sequencer.v

# abc hangs in a long TMPDIR, so Yosys runs with /tmp
$(SEQUENCER)/reslume_sequencer.json $(SEQUENCER)/reslume_sequencer.v &: rtl/reslume_sequencer.sv rtl/sequencer_synth.tcl
	mkdir -p $(SEQUENCER)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER)/yosys.log -c rtl/sequencer_synth.tcl

$(SEQUENCER)/reslume_sequencer.spice: $(SEQUENCER)/reslume_sequencer.json rtl/sequencer_spice.py
	python3 rtl/sequencer_spice.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

# stock ORFS flow on the sequencer, with its routed figures
sequencer-flow:
	bash flow/sequencer_flow.sh build/sequencer_flow

# OTA1 layout, and its schematic for LVS without the estimated wire loads
LAYOUT = build/layout

layout: $(LAYOUT)/reslume_ota.gds $(LAYOUT)/reslume_ota.spice

$(LAYOUT)/reslume_ota.gds: layout/reslume_ota.py
	mkdir -p $(LAYOUT)
	$(PYTHON_EXE) layout/reslume_ota.py $@

$(LAYOUT)/reslume_ota.spice: circuits/reslume_ota.spice
	mkdir -p $(LAYOUT)
	grep -vi '^cw' $< > $@

# the whole-circuit configuration's netlist of OTA1: Magic's extraction, as
# signoff writes it from the OTA's own configuration, with its parallel fingers
# merged into one device each; signoff/ota1.toml keeps Magic's netlist itself
pex: $(LAYOUT)/reslume_ota.pex.spice

$(LAYOUT)/reslume_ota.pex.spice: $(LAYOUT)/reslume_ota.gds $(LAYOUT)/reslume_ota.spice layout/merge_parallel.py
	signoff extract signoff/ota1.toml reslume_ota
	python3 layout/merge_parallel.py build/extracted/reslume_ota.spice $@

layout-plot: doc/reslume_ota_layout.png

doc/reslume_ota_layout.png: $(LAYOUT)/reslume_ota.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# measurement scripts
test:
	python3 -m pytest -q -p no:cacheprovider tests

# real-number model: amplitude sweep with the example parameters
model:
	python3 model/model_run.py sweep tests/cases/model_params_typical.txt build/model

# the main job: ones density of the whole circuit at tt, +0.5 of full scale
density: sequencer pex
	signoff sim signoff/reslume.toml density --corner tt --at input_fs=0.5 --samples 0

# offsets over 32 mismatch seeds at tt, a sweep outside CI
# signoff prints the mean and sigma rows; each sample's figure is listed from its log
MISMATCH = build/mismatch
mismatch:
	signoff run sweeps/mismatch.toml -j 2 -v --out $(MISMATCH); status=$$?; \
	grep -H "offset_mv = " $(MISMATCH)/spec/*/tt_sample_*/run.log | sed 's|^$(MISMATCH)/spec/||; s|/run.log:| |' | sort -V; \
	exit $$status

# block benches at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES = bias_startup comparator clkgen ota1_loop ota2_loop
CROSSING_CORNERS = ss_cold_typical,ff_hot_low,tt_passives_wcs,tt_passives_bcs

crossings: sequencer pex
	mkdir -p build
	signoff sim crossings/reslume_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		-j 2 --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf $(SEQUENCER) $(LAYOUT) build/extracted

# datasheet curves from the model at each corner and density runs at tt: the
# nominal +/-0.5 FS runs with their mismatch samples, and 0 and +/-0.25 FS
DATASHEET = build/datasheet
DATASHEET_RUN ?= the make datasheet runs in $(DATASHEET)
datasheet: sequencer layout pex
	signoff sim signoff/reslume.toml model --corner tt,ss_cold,ff_hot -j 3 --out $(DATASHEET)/model
	signoff sim signoff/reslume.toml density --corner tt --at input_fs=0.5,-0.5 --out $(DATASHEET)/density -j 4
	signoff sim signoff/reslume.toml density --corner tt --at input_fs=0,0.25,-0.25 --samples 0 \
		--out $(DATASHEET)/points -j 3
	python3 doc/datasheet_plots.py $(DATASHEET)/model/spec/model doc --workdir $(DATASHEET)/work \
		--density $(DATASHEET)/density/spec/density --density $(DATASHEET)/points/spec/density \
		--run "$(DATASHEET_RUN)"

# the datasheet's electrical tables from a whole signoff run of each configuration:
# make datasheet-tables RUN=folder-with-reslume-and-ota1 RUN_NAME="what the run was"
datasheet-tables:
	test -n "$(RUN)" && test -n "$(RUN_NAME)"
	python3 doc/datasheet_table.py signoff/reslume.toml $(RUN)/reslume/spec/values.csv \
		doc/datasheet_rows.rst --run "$(RUN_NAME)"
	python3 doc/datasheet_table.py signoff/ota1.toml $(RUN)/ota1/spec/values.csv \
		doc/datasheet_ota1_rows.rst --run "$(RUN_NAME)"
	python3 doc/datasheet_table.py signoff/reslume.toml $(RUN)/reslume/spec/values.csv \
		README.md --markdown --run "$(RUN_NAME)"
	python3 doc/datasheet_table.py signoff/reslume.toml $(RUN)/reslume/spec/values.csv \
		doc/datasheet_transfer.rst --transfer --run "$(RUN_NAME)"
