# ==============================================================================
# config.mk : stock-flow settings of the wake-up sequencer
# ==============================================================================

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/../..)
SKY130_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = ldo_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ldo_seq.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The sequencer runs from VIN (1.6 to 1.95 V, -20 to 85 C). The kit has no
# Liberty at those temperatures, so the nearest views outside them bound it.
# The fast view at -40 C has the shortest delays of all, so hold is repaired
# and timed there as well.
export CORNERS           = slow fast fastest
export SLOW_LIB_FILES    = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export FASTEST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# About 70 cells after repair fill 37 % of this core. It must stay wide enough
# for straps of both supplies on met4 and met5 (three of each here).
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 6 6 54 54
export PLACE_DENSITY = 0.40

# ------------------------------------------------------------------------------
# Repair and run
# ------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1
export NUM_CORES         = 2

# The stock port buffer is a delay buffer (clkdlybuf4s15), too slow for the
# analog loads. The tree gets no dummy load, whose open output would be a
# net without parasitics.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
