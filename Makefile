# ============================================================================
# Makefile   build, simulate and sign off the Rudquench macro
# ============================================================================

SHELL       := /bin/bash
PYTHON      ?= python3
SIGNOFF     ?= signoff
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER      ?= tt
JOBS        ?= $(shell nproc)

CROSSINGS   := ff_hot ff_cold_high ss_hot_low sf_hot sf_cold fs_hot fs_cold ss_cold_low ff_hot_low
CROSS_DECKS := core_tank quench_ramp dac_transfer det_threshold bias_settle ctrl_cosim
RUN         := build/signoff/rudquench/spec

.PHONY: all setup rtl logic layout layout-png unit sim trim onset blocks crossings plots freq-step \
        held-drift mismatch-hot crossings-macro unit-mult onset-schematic search-input rc-study \
        tuning-curve flow flow-png model phase-spread burst-step test signoff pending clean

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

# for d_cosim in the block deck and the burst bench
build/rtl/rudq_ctrl_cosim.so: rtl/rudq_ctrl.sv rtl/rudq_ctrl_cosim.sv rtl/build.sh
	bash rtl/build.sh build/rtl

# searches in Verilator and reset in Icarus, built in the run folder
logic:
	$(SIGNOFF) sim signoff/rudquench.toml logic --corner tt

# routed rudq_ctrl and its slack at the slow and fast corners
flow:
	TIMEFORMAT="flow: %R s wall"; time $(SIGNOFF) sim signoff/rudquench.toml flow --corner tt --out build/flow_run

# picture of the routed block from the last flow run
FLOW_GDS := build/flow_run/spec/flow/tt/orfs/results/sky130hd/rudq_ctrl/base/6_final.gds

flow-png:
	@test -s $(FLOW_GDS) || { echo "no routed block, run make flow first"; exit 1; }
	klayout -zz -rd gds=$(FLOW_GDS) -rd png=doc/rudq_ctrl_layout.png -rd width=400 \
	  -r layout/plot_layout.py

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

model: rtl layout
	$(SIGNOFF) sim signoff/rudquench.toml model --corner $(CORNER)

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
	$(PYTHON) python/rudquench/plots.py model $(RUN)/model/tt doc

# ----------------------------------------------------------------------------
# Recorded studies, outside CI
# ----------------------------------------------------------------------------

STUDIES       := studies/rudquench_studies.toml
CROSS_STUDIES := studies/rudquench_crossings.toml
CROSS_MACRO   := ff_hot_low ss_hot_low ff_hot fs_hot
SCHEMATIC     := studies/rudquench_schematic.toml
SPEC_CORNERS  := tt,ss_cold,ss_hot,ff_cold

# corrected 20 ps reads against a 2.5 ps reference, codes 0, 15 and 31 at tt
freq-step: rtl layout
	$(SIGNOFF) sim $(STUDIES) freq_step --corner tt --out build/studies/freq_step

# search at one end of the allowed drift, burst at the other, both ways
held-drift: rtl layout
	$(SIGNOFF) sim $(STUDIES) held_drift --corner tt --out build/studies/held_drift

# 20 fixed seeds at ss_hot: I_max, clamp power, DAC ends against onset
mismatch-hot: rtl layout
	$(SIGNOFF) sim $(STUDIES) mismatch_hot --corner ss_hot -j $(JOBS) --out build/studies/mismatch_hot

# held clamp at tt and ss_hot on the capacitance-only and resistive cores,
# the code trimmed on the first held for the second
rc-study: rtl layout
	$(PYTHON) studies/rc_study.py

# free-running frequency of all 32 bank codes at tt, and its plot
tuning-curve: rtl layout
	$(SIGNOFF) sim $(STUDIES) tuning_curve --corner tt --out build/studies/tuning_curve
	$(PYTHON) python/rudquench/plots.py --tuning build/studies/tuning_curve/spec/tuning_curve/tt doc

# spread of m=N mult=N units against N separate units, 180 draws each
unit-mult:
	@mkdir -p build/studies/unit_mult
	set -o pipefail; JOBS=3 $(PYTHON) studies/unit_mult.py | tee build/studies/unit_mult/table.txt

# onset bench of the whole macro and its 20 mismatch samples where the slow
# window misses, one crossing at a time
crossings-macro: rtl layout
	$(MAKE) -O $(addprefix crossings-macro-,$(CROSS_MACRO))

crossings-macro-%:
	$(SIGNOFF) sim $(CROSS_STUDIES) onset --corner $* --samples 20 -j $(JOBS) --out build/studies/crossings/$*

# onset bench on the schematic of every block, tank wire loads estimated
onset-schematic:
	TIMEFORMAT="onset-schematic: %R s wall"; time $(SIGNOFF) sim $(SCHEMATIC) onset \
	  --corner $(SPEC_CORNERS) --samples 0 -j $(JOBS) --out build/studies/onset_schematic

# burst bench at ss_cold, where the phase rows have the least margin, under
# ten seeds of the antenna noise alone, and the spread of its phase steps
PHASE_SPREAD := studies/rudquench_phase_spread.toml
NOISE_SEEDS  := 1,2,3,4,5,6,7,8,9,10

phase-spread: rtl layout
	TIMEFORMAT="phase-spread: %R s wall"; time $(SIGNOFF) sim $(PHASE_SPREAD) burst --corner ss_cold \
	  --at noise_seed=$(NOISE_SEEDS) -j $(JOBS) --out build/studies/phase_spread
	$(PYTHON) studies/phase_spread.py build/studies/phase_spread/spec/burst \
	  build/studies/phase_spread/table.txt

# burst bench at tt with its burst on-times at their own step and at a quarter
# of it, antenna noise off, so that the step alone moves the phases
burst-step: rtl layout
	TIMEFORMAT="burst-step: %R s wall"; time $(SIGNOFF) sim $(PHASE_SPREAD) burst --corner tt \
	  --at on_step_ps=20,5 --at antenna_noise=0 -j 2 --out build/studies/burst_step

# search and onset margins at tt, antenna quiet, at -75 dBm and at -55 dBm
search-input: rtl layout
	TIMEFORMAT="search-input: %R s wall"; time $(SIGNOFF) sim $(STUDIES) search_input \
	  --corner tt --samples 0 --out build/studies/search_input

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
