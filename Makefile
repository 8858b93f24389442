# ============================================================================
# Makefile   build, simulate and sign off the Rudquench macro
# ============================================================================

SHELL    := /bin/bash
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
JOBS     ?= $(shell nproc)

BLOCKS   := core_tank quench_ramp bias_settle det_threshold ctrl_cosim
RUN      := build/signoff/rudquench/spec

.PHONY: all setup rtl layout layout-png unit sim trim onset blocks plots freq-step held-drift \
        mismatch-hot test signoff pending clean

all: rtl

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: build/rtl/rudq_ctrl_cosim.so

build/rtl/rudq_ctrl_cosim.so: rtl/rudq_ctrl.sv rtl/rudq_ctrl_cosim.sv rtl/build.sh
	bash rtl/build.sh build/rtl

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGIC    ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/rudq_core.gds

build/layout/rudq_core.gds: layout/rudq_core.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/rudq_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@

layout-png: layout
	klayout -zz -rd gds=build/layout/rudq_core.gds -rd png=doc/rudq_core_layout.png \
	  -r layout/plot_layout.py

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

sim: setup rtl
	$(SIGNOFF) sim signoff/rudquench.toml burst --corner $(CORNER)

trim: rtl
	$(SIGNOFF) sim signoff/rudquench.toml trim --corner $(CORNER)

onset: rtl
	$(SIGNOFF) sim signoff/rudquench.toml onset --corner $(CORNER)

# block testbenches at typical, one log each
blocks: rtl
	@mkdir -p build/blocks
	@status=0; for bench in $(BLOCKS); do \
	  echo "== $$bench"; \
	  ngspice -b bench/$$bench.sp > build/blocks/$$bench.log 2>&1 || status=1; \
	  grep -E "^[a-z_0-9]+ = " build/blocks/$$bench.log; \
	done; exit $$status

# datasheet curves, from the typical runs of the last signoff run
plots:
	$(PYTHON) python/rudquench/plots.py $(RUN)/onset/tt $(RUN)/burst/tt doc

# ----------------------------------------------------------------------------
# Recorded studies, outside CI
# ----------------------------------------------------------------------------

STUDIES := studies/rudquench_studies.toml

# corrected 20 ps reads against a 2.5 ps reference, codes 0, 15 and 31 at tt
freq-step: rtl
	$(SIGNOFF) sim $(STUDIES) freq_step --corner tt --out build/studies/freq_step

# search at one end of the allowed drift, burst at the other, both ways
held-drift: rtl
	$(SIGNOFF) sim $(STUDIES) held_drift --corner tt --out build/studies/held_drift

# 20 fixed seeds at ss_hot: I_max, clamp power, DAC ends against onset
mismatch-hot: rtl
	$(SIGNOFF) sim $(STUDIES) mismatch_hot --corner ss_hot -j $(JOBS) --out build/studies/mismatch_hot

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: setup
	$(PYTHON) -m pytest -q

# wall and CPU time of every sign-off run, simulators included
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  TIMEFORMAT="signoff run $$config: %R s wall, %U s user, %S s system"; \
	  time $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "==== signoff/pending"; cat signoff/pending

test: setup rtl unit signoff pending

clean:
	rm -rf build
