# isarclk: build, run the loop at tt, test

PYTHON  ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all behavioural loop test unit signoff plots slices clean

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
# From the ring bench and the loop bench at tt; matplotlib comes from requirements-plot.txt.
RING_RUN := build/signoff/isarclk.sim.ring/spec/ring/tt
LOOP_RUN := build/signoff/isarclk.sim.loop/spec/loop/tt

plots: $(RING_RUN)/ring_tuning.csv $(LOOP_RUN)/loop_wave.txt
	$(PYTHON) doc/plots/make_plots.py --tuning $(RING_RUN)/ring_tuning.csv --wave $(LOOP_RUN)/loop_wave.txt

$(RING_RUN)/ring_tuning.csv:
	$(SIGNOFF) sim signoff/isarclk.toml ring --corner tt

$(LOOP_RUN)/loop_wave.txt:
	$(SIGNOFF) sim signoff/isarclk.toml loop --corner tt

# LOOP SLICE TIMING
# A 20 ns slice of the whole deck after power-up, at each corner.
slices:
	@for corner in tt slow fast; do LOOP_SLICE_NS=20 $(SIGNOFF) sim signoff/isarclk.toml loop --corner $$corner || exit 1; done

clean:
	rm -rf build
