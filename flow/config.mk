# =============================================================================
# config.mk    ORFS design configuration of cdc_ctrl
# =============================================================================

export CDC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = cdc_ctrl
export DESIGN_NICKNAME    = cdc_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(CDC_ROOT)/logic/cdc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CDC_ROOT)/flow/cdc_ctrl.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under
# a name of our own.
export CDC_SDC            = $(SDC_FILE)

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.2

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(CDC_ROOT)/flow/make_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree as well as the data nets.
export CTS_CLUSTER_SIZE        = 8
export CTS_BUF_DISTANCE        = 100

# Timing is repaired after the tree with the SDC read again, so that the
# port budgets see the propagated clock.
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(CDC_ROOT)/flow/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing and finishing
# -----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(CDC_ROOT)/flow/fastroute.tcl

# Filler cells only, so that the fill placed after routing adds no device.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
