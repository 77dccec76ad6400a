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

.PHONY: all cosim gds wake signoff test margins mismatch crossings clean

all: cosim gds

# ----------------------------------------------------------------------------
# Sequencer for ngspice d_cosim
# ----------------------------------------------------------------------------
cosim: $(COSIM_DIR)/ldo_seq.vvp

$(COSIM_DIR)/ldo_seq.vvp: $(SEQ_SOURCES)
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s ldo_seq_cosim -o $@ $(SEQ_SOURCES)

# ----------------------------------------------------------------------------
# Drawn core: ldo_ota, ldo_buffer and ldo_pass
# ----------------------------------------------------------------------------
gds:
	$(PYTHON) layout/draw.py ldo_ota ldo_buffer ldo_pass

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
# Records too long for CI
# ----------------------------------------------------------------------------
CORNERS   := typical slow_cold fast_hot sf_cold fs_hot
CROSSINGS := ss_cold_high ff_hot_low ss_cold_rc_low ff_hot_rc_high_low ff_hot_rc_high_high tt_cold tt_hot

# Saturation margins read by device name, so on the schematic only
margins:
	@mkdir -p build
	@printf 'include = "signoff/ldo.toml"\n\n[[bench]]\nname = "margins"\ndeck = "benches/margins.sp"\n' > build/margins.toml
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim build/margins.toml margins --corner $$corner --schematic \
	    --at iload=50u,500u --at vdd=1.6,1.95 > build/margins.$$corner.log || exit 1; \
	  grep '^margins' build/margins.$$corner.log; \
	done

# 30-sample mismatch of the reg bench at each corner
mismatch:
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/ldo.toml reg --corner $$corner --samples 30 > build/mismatch.$$corner.log || exit 1; \
	  systematic=$$(sed -n "s/^reg $$corner: error_pct=\([0-9.e+-]*\).*/\1/p" build/mismatch.$$corner.log); \
	  $(PYTHON) python/ldomeas/mismatch.py build/signoff/ldo.sim.reg/spec/reg $$corner \
	    --systematic $$systematic || exit 1; \
	done

# psrr, loop, step and reg where no corner of the configuration reaches
crossings:
	@mkdir -p build
	@{ echo 'include = "signoff/ldo.toml"'; cat benches/crossing_corners.toml; } > build/crossings.toml
	@for corner in $(CROSSINGS); do \
	  for bench in reg psrr loop step; do \
	    $(SIGNOFF) sim build/crossings.toml $$bench --corner $$corner --samples 0 \
	      > build/crossings.$$corner.$$bench.log || exit 1; \
	    grep -v '^Not a sign-off' build/crossings.$$corner.$$bench.log; \
	  done; \
	done

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------
clean:
	rm -rf build
