KIT = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER = build/sequencer

.PHONY: all sequencer sequencer-flow layout layout-plot test model datasheet density mismatch crossings clean

all: sequencer layout

sequencer: $(SEQUENCER)/reslume_sequencer.spice $(SEQUENCER)/reslume_sequencer.v

# abc hangs in a long TMPDIR, so Yosys runs with /tmp
$(SEQUENCER)/reslume_sequencer.json $(SEQUENCER)/reslume_sequencer.v &: rtl/reslume_sequencer.sv scripts/sequencer_synth.tcl
	mkdir -p $(SEQUENCER)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER)/yosys.log -c scripts/sequencer_synth.tcl

$(SEQUENCER)/reslume_sequencer.spice: $(SEQUENCER)/reslume_sequencer.json scripts/sequencer_spice.py
	python3 scripts/sequencer_spice.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

# stock ORFS flow on the sequencer, with its routed figures
sequencer-flow:
	bash scripts/sequencer_flow.sh build/sequencer_flow

# OTA1 layout, and its schematic for LVS without the estimated wire loads
LAYOUT = build/layout

layout: $(LAYOUT)/reslume_ota.gds $(LAYOUT)/reslume_ota.spice

$(LAYOUT)/reslume_ota.gds: layout/reslume_ota.py
	mkdir -p $(LAYOUT)
	$(PYTHON_EXE) layout/reslume_ota.py $@

$(LAYOUT)/reslume_ota.spice: circuits/reslume_ota.spice
	mkdir -p $(LAYOUT)
	grep -vi '^cw' $< > $@

layout-plot: doc/reslume_ota_layout.png

doc/reslume_ota_layout.png: $(LAYOUT)/reslume_ota.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# measurement scripts
test:
	python3 -m pytest -q -p no:cacheprovider tests

# real-number model: amplitude sweep with the example parameters
model:
	python3 scripts/model_run.py sweep tests/cases/model_params_typical.txt build/model

# the main job: ones density of the whole circuit at tt, +0.5 of full scale
density: sequencer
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

crossings: sequencer
	mkdir -p build
	signoff sim crossings/reslume_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		-j 2 --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf $(SEQUENCER) $(LAYOUT)

# datasheet curves from the model at each corner and density runs at tt
DATASHEET = build/datasheet
datasheet: sequencer layout
	signoff sim signoff/reslume.toml model --corner tt,ss_cold,ff_hot -j 3 --out $(DATASHEET)/model
	signoff sim signoff/reslume.toml density --corner tt --at input_fs=0.5 --out $(DATASHEET)/density -j 3
	python3 scripts/datasheet_plots.py $(DATASHEET)/model/spec/model $(DATASHEET)/density/spec/density doc \
		--workdir $(DATASHEET)/work
