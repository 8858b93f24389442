# ============================================================================
# Makefile   build, simulate and sign off the Rudquench macro
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

BLOCKS   := core_tank quench_ramp bias_settle det_threshold ctrl_cosim
RUN      := build/signoff/rudquench/spec

.PHONY: all setup rtl layout layout-png unit sim trim onset blocks plots test signoff pending clean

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
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: setup
	$(PYTHON) -m pytest -q

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "==== signoff/pending"; cat signoff/pending

test: setup rtl unit signoff pending

clean:
	rm -rf build
