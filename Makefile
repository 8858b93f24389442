# ============================================================================
# Makefile   build, simulate and sign off the Rudquench macro
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: all rtl unit sim trim onset test signoff pending clean

all: rtl

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: build/rtl/rudq_ctrl_cosim.so

build/rtl/rudq_ctrl_cosim.so: rtl/rudq_ctrl.sv rtl/rudq_ctrl_cosim.sv rtl/build.sh
	bash rtl/build.sh build/rtl

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

sim: rtl
	$(SIGNOFF) sim signoff/rudquench.toml burst --corner $(CORNER)

trim: rtl
	$(SIGNOFF) sim signoff/rudquench.toml trim --corner $(CORNER)

onset: rtl
	$(SIGNOFF) sim signoff/rudquench.toml onset --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "==== signoff/pending"; cat signoff/pending

test: rtl unit signoff pending

clean:
	rm -rf build
