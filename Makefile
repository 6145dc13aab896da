PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/cesmix.toml
CORNER ?= tt
BENCHES := conversion noise offset wake search powerdown cmfb twotone model

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists rtl rtl-bench flow typ corners iip3 twotone layout datasheet test setup clean

# Python of the project, with the pinned packages
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

all: netlists rtl build/layout/core.gds build/netlists/core.spice

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ONE BENCH, EVERY BENCH
typ: setup all
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

corners: setup all
	@for corner in tt ss_cold ff_hot; do for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

iip3: setup all
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# LONG RECORDS ON THE MODEL
# The model bench fits the model at each corner, then the two-tone sweep of input level, the SFDR
# and the trim statistics run on it. The table goes to build/twotone.md. Every circuit figure comes
# from a record of runs at the same corner under build/model_inputs, written by make mismatch (the
# offset samples) and make model-inputs (noise bench, comparator samples, forced DAC codes);
# twotone stops at a corner whose record is missing.

# CORNER=X on the command line keeps twotone, model-inputs and mismatch to that corner.
comma := ,
ifeq ($(origin CORNER),command line)
LONG_CORNERS := $(CORNER)
else
LONG_CORNERS := tt$(comma)ss_cold$(comma)ff_hot
endif

twotone: setup all
	$(PYTHON) model/twotone.py --corners $(LONG_CORNERS)

# MODEL_JOBS caps the comparator samples run at once, and COMPARATOR_SAMPLES sets their number.
# The model, noise and DAC runs take one core each, one after the other.
MODEL_CORNERS ?= $(LONG_CORNERS)
MODEL_JOBS ?= 2
COMPARATOR_SAMPLES ?= 30

.PHONY: model-inputs

model-inputs: setup all
	$(PYTHON) model/inputs.py --corners $(MODEL_CORNERS) --samples $(COMPARATOR_SAMPLES) --jobs $(MODEL_JOBS)

# CROSSINGS AND MISMATCH, OUTSIDE CI
# Tables go to build/crossings.md and build/mismatch.md. JOBS caps the simulations run at once.
# make mismatch runs the offset rows' samples at every corner and leaves each corner's record for
# make twotone; MISMATCH_SAMPLES (2 or more) runs fewer samples to try the path.
JOBS ?= 3
CROSSING_BENCHES ?= conversion cmfb noise powerdown wake

.PHONY: crossings mismatch

crossings: setup all
	$(PYTHON) benches/crossings.py $(CROSSING_BENCHES) --jobs $(JOBS)

MISMATCH_CORNERS ?= $(LONG_CORNERS)
MISMATCH_SAMPLES ?=

mismatch: setup all
	$(PYTHON) benches/mismatch.py --jobs $(JOBS) --corners $(MISMATCH_CORNERS) $(if $(MISMATCH_SAMPLES),--samples $(MISMATCH_SAMPLES))

# SIGN-OFF
# Each signoff run keeps its own pool of cores, so every configuration gets a fixed share and the
# shares sum to nproc. The mixer's takes what the others leave. The others are short, so they queue
# in at most SIDE_LANES lanes of one core each, and the mixer's 12 offset samples keep most cores.
SIDE_LANES ?= 2
CONFIGS := signoff/cesmix.toml $(filter-out signoff/cesmix.toml %.limits.toml,$(wildcard signoff/*.toml))

test: setup all
	$(VENV)/bin/python -m pytest -q tests
	@mkdir -p build/signoff
	@cores=$$(nproc); set -- $(CONFIGS); lanes=$$#; \
	[ $$lanes -le $$(( $(SIDE_LANES) + 1 )) ] || lanes=$$(( $(SIDE_LANES) + 1 )); \
	[ $$lanes -le $$cores ] || lanes=$$cores; pids=""; \
	for lane in $$(seq 0 $$(( lanes - 1 ))); do \
	  if [ $$lane -eq 0 ]; then jobs=$$(( cores - lanes + 1 )); else jobs=1; fi; \
	  members=""; index=0; \
	  for config in "$$@"; do \
	    if [ $$index -eq 0 ] || [ $$lanes -eq 1 ]; then home=0; else home=$$(( 1 + (index - 1) % (lanes - 1) )); fi; \
	    if [ $$home -eq $$lane ]; then members="$$members $$config"; fi; \
	    index=$$(( index + 1 )); \
	  done; \
	  echo "lane $$lane, -j $$jobs:$$members"; \
	  ( status=0; for config in $$members; do \
	      signoff run $$config -j $$jobs >build/signoff/$$(basename $$config .toml).out 2>&1 || status=1; \
	    done; exit $$status ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in "$$@"; do cat build/signoff/$$(basename $$config .toml).out; done; \
	exit $$status

# NETLISTS
netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and undo in memory, when several runs start together
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# DRAWN CORE
# The LVS schematic of the core is its three leaf netlists under the hand-written core.
build/netlists/core.spice: build/netlists/gm.spice build/netlists/quad.spice build/netlists/ifload.spice spice/core.spice
	cat $^ >$@

# A Tcl error stops Magic before it writes, so the old GDS is removed first.
build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< >$(@D)/core.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@ (see $(@D)/core.log)"; exit 1; }

# The plot of the drawn core in doc/ is redrawn from the GDS that this writes. The couplings from
# LOBP and LOBN to DP, DN, IFP and IFN, and the quad dummies' load on the IF nets, come from a Magic
# extraction of their own; the gm pair's gate resistance is calculated from the drawing.
layout: setup netlists build/layout/core.gds build/netlists/core.spice
	signoff run signoff/core.toml
	$(VENV)/bin/python layout/couplings.py
	$(VENV)/bin/python layout/dummies.py
	$(VENV)/bin/python layout/gate_resistance.py
	$${PYTHON_EXE:?PYTHON_EXE names the Python that has the klayout module} layout/plot.py

# DATASHEET
# The curves take the figures of the mixer's last sign-off run (make test) and the records that the tt
# runs of wake, twotone and noise keep here. make -j 3 datasheet runs the three at once.
VALUES ?= build/signoff/cesmix/spec/values.csv
PLOTS := build/plots

datasheet: setup $(PLOTS)/wake_tt.npz $(PLOTS)/twotone_tt.npz $(PLOTS)/noise_tt.npz
	@test -s $(VALUES) || { echo "$(VALUES) is missing: run make test first"; exit 1; }
	$(VENV)/bin/python doc/plots.py $(VALUES) $(PLOTS)

$(PLOTS)/%_tt.npz: | all
	@mkdir -p $(@D)
	CESMIX_PLOT_DIR=$(abspath $(@D)) signoff sim $(CONFIG) $* --corner tt >$(@D)/$*.out
	@test -s $@ || { echo "signoff sim $* kept no record (see $(@D)/$*.out)"; exit 1; }

# LOGIC
# d_cosim loads the Icarus image of the wrapper, built from source
rtl: build/rtl/cesmix_cal_cosim.vvp

build/rtl/cesmix_cal_cosim.vvp: rtl/cesmix_cal_cosim.sv rtl/cesmix_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The self-checking bench and the reset test, each built from source
rtl-bench:
	$(PYTHON) rtl/run.py build/rtl/bench

# ORFS on sky130hd. FLOW_HOME stays untouched, and the work folders go to build/flow.
flow:
	$(PYTHON) flow/run.py build/flow

clean:
	rm -rf build
