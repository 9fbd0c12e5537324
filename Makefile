# isarclk: build, run the loop at tt, test

PYTHON  ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all behavioural loop test unit signoff plots clean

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
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "--- signoff/pending"; cat signoff/pending

# DATASHEET PLOTS
plots:
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
