# ==============================================================================
# config.mk   stock OpenROAD flow settings of cal_logic
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

# ---------------------------------------------------------------- design
export DESIGN_NAME            = cal_logic
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(PROJECT)/rtl/cal_logic.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# The clock tree step sources the SDC again under this name, because the
# flow unsets SDC_FILE before it.
export CAL_SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------- corners
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ---------------------------------------------------------------- floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA               = 0 0 150 150
export CORE_AREA              = 20 20 130 130
export PLACE_DENSITY          = 0.60

# The platform's tracks miss the cell grid.
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# Liberty allows a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- finish
# Decap cells break rule M1.b, so the gaps take fill cells alone.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                = 1
