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

comma := ,
space := $(empty) $(empty)

# Cores for each signoff call, for example JOBS=2 on a shared machine
JOBS_FLAG = $(if $(JOBS),-j $(JOBS))

.PHONY: all cosim gds centroids model wake signoff test margins mismatch wake-mismatch crossings spectra curves pinload flow clean

all: cosim gds model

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
GDS_DIR   := build/gds
GDS_CELLS := ldo_ota ldo_buffer ldo_pass
GDS_FILES := $(GDS_CELLS:%=$(GDS_DIR)/%.gds)

gds: $(GDS_FILES)

$(GDS_DIR)/%.gds: layout/%.py layout/draw.py
	$(PYTHON) layout/draw.py $*

# Centroid offsets of the matched groups, read from the GDS
centroids: gds
	$(PYTHON) layout/centroids.py

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------
MODEL_OSDI := build/model/ldo_model.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): va/ldo_model.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Whole-circuit wake-up at the typical corner
# ----------------------------------------------------------------------------
# signoff/ldo.toml simulates the drawn blocks from their layout, so every
# target that runs it needs the GDS as well as the sequencer.
wake: cosim gds
	$(SIGNOFF) sim signoff/ldo.toml wake --corner typical $(JOBS_FLAG)

# ----------------------------------------------------------------------------
# Sign-off of every configuration, then the project's own tests
# ----------------------------------------------------------------------------
signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config $(JOBS_FLAG) || exit 1; \
	done

test: cosim
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Records too long for CI
# ----------------------------------------------------------------------------
CORNERS   := typical slow_cold fast_hot sf_cold fs_hot
CROSSINGS := ss_cold_high ff_hot_low ss_cold_rc_low ff_hot_rc_high_low ff_hot_rc_high_high tt_cold tt_hot

# Saturation margins read by device name, so on the schematic only
margins: cosim gds
	@mkdir -p build
	@printf 'include = "signoff/ldo.toml"\n\n[[bench]]\nname = "margins"\ndeck = "benches/margins.sp"\n' > build/margins.toml
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim build/margins.toml margins --corner $$corner --schematic \
	    --at iload=50u,500u --at vdd=1.6,1.95 $(JOBS_FLAG) > build/margins.$$corner.log || exit 1; \
	  grep '^margins' build/margins.$$corner.log; \
	done

# 30-sample mismatch of the reg bench at each corner
mismatch: cosim gds
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/ldo.toml reg --corner $$corner --samples 30 $(JOBS_FLAG) \
	    > build/mismatch.$$corner.log || exit 1; \
	  systematic=$$(sed -n "s/^reg $$corner: error_pct=\([0-9.e+-]*\).*/\1/p" build/mismatch.$$corner.log); \
	  $(PYTHON) python/ldomeas/mismatch.py build/signoff/ldo.sim.reg/spec/reg $$corner \
	    --systematic $$systematic || exit 1; \
	done

# Wake on a steady rail and on rail ramps with EN tied to VIN, over the
# 30-sample mismatch run at each corner
wake-mismatch: cosim gds
	@mkdir -p build
	@{ echo 'include = "signoff/ldo.toml"'; echo; cat benches/wake_mismatch.toml; } > build/wake_mismatch.toml
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim build/wake_mismatch.toml wake_mismatch porwake_mismatch --corner $$corner $(JOBS_FLAG) \
	    > build/wake_mismatch.$$corner.log || exit 1; \
	  grep '^row' build/wake_mismatch.$$corner.log; \
	done

# psrr, loop, step and reg where no corner of the configuration reaches
crossings: cosim gds
	@mkdir -p build
	@{ echo 'include = "signoff/ldo.toml"'; cat benches/crossing_corners.toml; } > build/crossings.toml
	@for corner in $(CROSSINGS); do \
	  for bench in reg psrr loop step; do \
	    $(SIGNOFF) sim build/crossings.toml $$bench --corner $$corner --samples 0 $(JOBS_FLAG) \
	      > build/crossings.$$corner.$$bench.log || exit 1; \
	    grep -v '^Not a sign-off' build/crossings.$$corner.$$bench.log; \
	  done; \
	done

# Datasheet curves from benches/curves.toml, plotted by doc/plot_curves.py
CURVE_RUNS := psrr_curve:typical psrr_curve:sf_cold psrr_curve:fs_hot \
              loop_curve:typical \
              step_curve:typical step_curve:slow_cold step_curve:fast_hot \
              wake_curve:typical pd_curve:fast_hot \
              iq_curve:typical iq_curve:fs_hot

curves: cosim gds
	@mkdir -p build/curves
	@{ echo 'include = "signoff/ldo.toml"'; echo; cat benches/curves.toml; } > build/curves.toml
	@for run in $(CURVE_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  $(SIGNOFF) sim build/curves.toml $$bench --corner $$corner --samples 0 -j 1 \
	    --out build/curves/$${bench}_$$corner > build/curves/$${bench}_$$corner.log \
	    || { cat build/curves/$${bench}_$$corner.log; exit 1; }; \
	  grep -v '^Not a sign-off' build/curves/$${bench}_$$corner.log; \
	done
	$(PYTHON) doc/plot_curves.py

# Long ripple spectra on the fitted model. A fit that misses any of the
# model bench's rows stops here, and the spectra script refuses it too, so
# doc/ is left as it was.
spectra: cosim gds model
	@mkdir -p build/spectra
	$(SIGNOFF) sim signoff/ldo.toml model --corner typical,slow_cold,fast_hot \
	  --at iload=50u,500u --samples 0 $(if $(JOBS),-j $(JOBS),-j 2) --out build/spectra/fit > build/spectra/fit.log \
	  || { tail -n 20 build/spectra/fit.log; echo "spectra refused: the fit run missed a row or failed"; exit 1; }
	$(PYTHON) benches/model/spectra.py build/spectra/fit doc --command "make spectra"

# Charge of the sequencer's pins into the core, for the flow's output loads
pinload: cosim gds
	@mkdir -p build
	@printf 'include = "signoff/ldo.toml"\n\n[[bench]]\nname = "pinload"\ndeck = "benches/pinload.sp"\n' > build/pinload.toml
	$(SIGNOFF) sim build/pinload.toml pinload --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --samples 0 -j 2 --out build/pinload

# Sequencer through the stock flow, with slack at the slow, fast and fastest corners
flow:
	$(PYTHON) flow/run.py

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------
clean:
	rm -rf build
