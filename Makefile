# ============================================================================
# Makefile   build, simulate and sign off the Rudquench macro
# ============================================================================

PYTHON      ?= python3
SIGNOFF     ?= signoff
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER      ?= tt

CROSSINGS   := ff_hot ff_cold_high ss_hot_low sf_hot sf_cold fs_hot fs_cold ss_cold_low ff_hot_low
CROSS_DECKS := core_tank quench_ramp dac_transfer det_threshold bias_settle ctrl_cosim
RUN         := build/signoff/rudquench/spec

.PHONY: all setup rtl unit sim trim onset blocks crossings plots test signoff pending clean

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
# Simulation
# ----------------------------------------------------------------------------

sim: setup rtl
	$(SIGNOFF) sim signoff/rudquench.toml burst --corner $(CORNER)

trim: rtl
	$(SIGNOFF) sim signoff/rudquench.toml trim --corner $(CORNER)

onset: rtl
	$(SIGNOFF) sim signoff/rudquench.toml onset --corner $(CORNER)

# block decks at typical, one log each under build/blocks/tt
blocks: rtl build/corners/tt/corner.spice
	$(PYTHON) bench/blocks.py --corners tt

# crossed corners, each block's shortest deck, with the tt runs beside them
crossings: rtl $(patsubst %,build/corners/%/corner.spice,tt $(CROSSINGS))
	$(PYTHON) bench/blocks.py --corners tt $(CROSSINGS) --decks $(CROSS_DECKS) \
	  --folder build/crossings --table build/crossings/table.rst

# models, supply and temperature of one corner of bench/corners.txt
build/corners/%/corner.spice: bench/corners.txt bench/corner.py
	$(PYTHON) bench/corner.py $* build/corners/$*

# datasheet curves, from the typical runs of the last signoff run
plots:
	$(PYTHON) python/rudquench/plots.py $(RUN)/onset/tt $(RUN)/burst/tt doc

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: setup
	$(PYTHON) -m pytest -q

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "==== signoff/pending"; cat signoff/pending

test: setup rtl unit signoff pending

clean:
	rm -rf build
