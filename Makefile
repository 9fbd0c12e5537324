# isarclk: build, run the loop at tt, test

PYTHON  ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all behavioural loop test unit signoff plots slices rtl-check crossings clean

all: behavioural loop

# BEHAVIOURAL LOOP
# Plan values only, no transistors: checks bandwidth, margin and settling.
behavioural: build/behavioural/loop_behavioural.txt
	$(PYTHON) design/loop_behavioural.py $<

build/behavioural/loop_behavioural.txt: design/loop_behavioural.sp
	mkdir -p build/behavioural
	cd build/behavioural && $(NGSPICE) -b $(CURDIR)/$< > ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }

# WHOLE TRANSISTOR LOOP AT TT
loop:
	$(SIGNOFF) sim signoff/isarclk.toml loop --corner tt

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "--- signoff/pending"; cat signoff/pending; echo "---"
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# DATASHEET PLOTS
# From the ring, loop and model benches at tt; matplotlib comes from requirements-plot.txt.
RING_RUN  := build/signoff/isarclk.sim.ring/spec/ring/tt
LOOP_RUN  := build/signoff/isarclk.sim.loop/spec/loop/tt
MODEL_RUN := build/signoff/isarclk.sim.model/spec/model/tt
TRACE     := build/plots/model_lock_tt.txt

plots: $(RING_RUN)/ring_tuning.csv $(LOOP_RUN)/loop_wave.txt $(TRACE)
	$(PYTHON) doc/plots/make_plots.py --tuning $(RING_RUN)/ring_tuning.csv --wave $(LOOP_RUN)/loop_wave.txt \
		--trace $(TRACE) --step $(LOOP_RUN)/loop_wave.txt

$(TRACE): $(MODEL_RUN)/blocks/model_params.txt
	$(PYTHON) benches/modelsim.py $< $@

$(MODEL_RUN)/blocks/model_params.txt:
	$(SIGNOFF) sim signoff/isarclk.toml model --corner tt

$(RING_RUN)/ring_tuning.csv:
	$(SIGNOFF) sim signoff/isarclk.toml ring --corner tt

$(LOOP_RUN)/loop_wave.txt:
	$(SIGNOFF) sim signoff/isarclk.toml loop --corner tt

# LOGIC LINT AND SYNTHESIS
# Verilator and Yosys (with read_slang built in) as the machine image has them; not part of make test.
rtl-check:
	verilator --lint-only -Wall --top-module isarclk_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top isarclk_ctrl; check -assert"

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, once, outside CI;
# the results are written up in doc/crossings.rst.
CROSSINGS := slow_cold,fast_hot_low,mos_ss_passives_bcs,mos_ff_passives_wcs

crossings:
	$(SIGNOFF) sim signoff/crossings/isarclk_crossings.toml pfd_wide bias_ramp vwin pfd_cp iq mmd ring \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# LOOP SLICE TIMING
# A 20 ns slice of the whole deck after power-up, at each corner.
slices:
	@for corner in tt slow fast; do LOOP_SLICE_NS=20 $(SIGNOFF) sim signoff/isarclk.toml loop --corner $$corner || exit 1; done

clean:
	rm -rf build
