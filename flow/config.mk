# =============================================================================
# config.mk  ORFS design setup of the logic
# =============================================================================

ROOT                 := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY              := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME          = mikro_toss_logic
export DESIGN_NICKNAME      = mikro_toss_logic
export PLATFORM             = sky130hd

export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(ROOT)/rtl/reset_sync.sv $(ROOT)/rtl/calibrator.sv \
                              $(ROOT)/rtl/decimator.sv $(ROOT)/rtl/mikro_toss_logic.sv
export SDC_FILE             = $(ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time of the clock tree, so post_cts.tcl reads this
export LOGIC_SDC            = $(SDC_FILE)

# The SDC names its period through a variable, which ORFS's own scan misses
export ABC_CLOCK_PERIOD_IN_PS = 40000

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES       = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN    = 0.3

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION     = 30
export PLACE_DENSITY        = 0.60

# Port buffers are named, because the placer's own pick is a delay cell that
# takes a fifth of the 2 ns that CODE is allowed
export BUFFER_PORTS_ARGS    = -buffer_cell sky130_fd_sc_hd__buf_2

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL         = $(ROOT)/flow/post_cts.tcl
