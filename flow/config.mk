# ----------------------------------------------------------------------------
# config.mk              ORFS design configuration of tmode
# ----------------------------------------------------------------------------

# Paths count from this file, because make runs outside the project.
TMODE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TMODE_ROOT := $(abspath $(TMODE_FLOW)/..)

# ---- design ----------------------------------------------------------------

export DESIGN_NAME        = tmode
export DESIGN_NICKNAME    = tmode
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(TMODE_ROOT)/rtl/tmode.sv
export SDC_FILE           = $(TMODE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------------
# The flow repairs both corners at once, with some hold margin.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan and placement -----------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(TMODE_FLOW)/make_tracks.tcl

# ---- clock tree ------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- route -----------------------------------------------------------------
# The kit's decap cells are left out of the fill, which goes in after
# detailed routing.

export FASTROUTE_TCL = $(TMODE_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
