# isarclk: build, run the loop at tt, test

PYTHON  ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all behavioural layout loop test unit signoff plots datasheet datasheet-record slices rtl-check flow crossings clean

all: behavioural layout loop

# BEHAVIOURAL LOOP
# Plan values only, no transistors: checks bandwidth, margin and settling.
behavioural: build/behavioural/loop_behavioural.txt
	$(PYTHON) design/loop_behavioural.py $<

build/behavioural/loop_behavioural.txt: design/loop_behavioural.sp
	mkdir -p build/behavioural
	cd build/behavioural && $(NGSPICE) -b $(CURDIR)/$< > ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }

# LAYOUT
# The ring stage's GDS; every bench that holds the ring simulates its extraction.
layout: build/gds/ring_stage.gds

build/gds/ring_stage.gds: layout/ring_stage.py
	$(PYTHON) layout/ring_stage.py $@

# WHOLE TRANSISTOR LOOP AT TT
loop: layout
	$(SIGNOFF) sim signoff/isarclk.toml loop --corner tt

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "--- signoff/pending"; cat signoff/pending; echo "---"
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# DATASHEET PLOTS
# From the ring, loop and model benches at tt; matplotlib comes from requirements-plot.txt.
RING_RUN  := build/signoff/isarclk.sim.ring/spec/ring/tt
LOOP_RUN  := build/signoff/isarclk.sim.loop/spec/loop/tt
MODEL_RUN := build/signoff/isarclk.sim.model/spec/model/tt
TRACE     := build/plots/model_lock_tt.txt

plots: $(RING_RUN)/ring_tuning.csv $(LOOP_RUN)/loop_wave.txt $(TRACE) build/gds/ring_stage.gds
	$(PYTHON) doc/plots/make_plots.py --tuning $(RING_RUN)/ring_tuning.csv --wave $(LOOP_RUN)/loop_wave.txt \
		--trace $(TRACE) --step $(LOOP_RUN)/loop_wave.txt
	$(PYTHON) doc/plots/layout_plot.py build/gds/ring_stage.gds doc/plots/ring_stage_layout.png

$(TRACE): $(MODEL_RUN)/blocks/model_params.txt
	$(PYTHON) benches/modelsim.py $< $@

$(MODEL_RUN)/blocks/model_params.txt:
	$(SIGNOFF) sim signoff/isarclk.toml model --corner tt

$(RING_RUN)/ring_tuning.csv:
	$(SIGNOFF) sim signoff/isarclk.toml ring --corner tt

$(LOOP_RUN)/loop_wave.txt:
	$(SIGNOFF) sim signoff/isarclk.toml loop --corner tt

# DATASHEET
# doc/datasheet.rst from doc/datasheet/source.rst and the sign-off record of a named CI run.
# datasheet-record copies that record from the run's build folder: make datasheet-record RUN=/path/to/clone
datasheet:
	$(PYTHON) doc/datasheet/make_datasheet.py

datasheet-record:
	@test -n "$(RUN)" || { echo "RUN names the clone of the CI run" >&2; exit 1; }
	@for config in isarclk ring_stage; do \
		mkdir -p doc/datasheet/run/$$config && \
		cp $(RUN)/build/signoff/$$config/spec/table.md $(RUN)/build/signoff/$$config/spec/values.csv \
			doc/datasheet/run/$$config/ || exit 1; done

# LOGIC LINT AND SYNTHESIS
# Verilator and Yosys (with read_slang built in) as the machine image has them; not part of make test.
rtl-check:
	verilator --lint-only -Wall --top-module isarclk_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top isarclk_ctrl; check -assert"

# LOGIC THROUGH THE STOCK ORFS FLOW
# Into build/flow, with the settings in flow/; the flow bench runs the same script under signoff.
flow:
	flow/run

# CROSSINGS
# The block benches at the crossings of the specification's ranges, once, outside CI.
# The ring bench still loses four trim codes to failed operating points at mos_ss_passives_bcs.
CROSSINGS := slow_cold,fast_hot_low,mos_ss_passives_bcs,mos_ff_passives_wcs

crossings:
	$(SIGNOFF) sim signoff/crossings/isarclk_crossings.toml ring mmd iq pfd_cp pfd_wide ring_drift \
		bias_ramp bias vwin mmd_hold --corner $(CROSSINGS) --samples 0 --out build/crossings

# LOOP SLICE TIMING
# A 20 ns slice of the whole deck after power-up, at each corner.
slices:
	@for corner in tt slow fast; do LOOP_SLICE_NS=20 $(SIGNOFF) sim signoff/isarclk.toml loop --corner $$corner || exit 1; done

clean:
	rm -rf build
