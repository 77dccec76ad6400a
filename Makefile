# ============================================================================
# Makefile  Build targets of the sensor wake regulator
# ============================================================================

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff

COSIM_DIR   := build/cosim
SEQ_SOURCES := rtl/ldo_seq.sv rtl/ldo_seq_cosim.sv
CONFIGS     := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim wake signoff test clean

all: cosim

# ----------------------------------------------------------------------------
# Sequencer for ngspice d_cosim
# ----------------------------------------------------------------------------
cosim: $(COSIM_DIR)/ldo_seq.vvp

$(COSIM_DIR)/ldo_seq.vvp: $(SEQ_SOURCES)
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s ldo_seq_cosim -o $@ $(SEQ_SOURCES)

# ----------------------------------------------------------------------------
# Whole-circuit wake-up at the typical corner
# ----------------------------------------------------------------------------
wake: cosim
	$(SIGNOFF) sim signoff/ldo.toml wake --corner typical

# ----------------------------------------------------------------------------
# Sign-off of every configuration, then the project's own tests
# ----------------------------------------------------------------------------
signoff: cosim
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: cosim
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------
clean:
	rm -rf build
