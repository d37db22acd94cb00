# --------------------------------------------------------------------------
# config.mk
# ORFS settings of rearm_ctrl on ihp-sg13g2
# --------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = rearm_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/rearm_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/rearm_ctrl.sdc

# --------------------------------------------------------------------------
# Corners and margins
# --------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

# The platform's power ring needs a core of at least 100 um set 20 um inside
# the die, which leaves this block at low utilisation.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.6

# --------------------------------------------------------------------------
# Clock tree
# --------------------------------------------------------------------------

# Liberty limits every net to a fanout of 8, and that holds on the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# --------------------------------------------------------------------------
# Routing and finish
# --------------------------------------------------------------------------

# Tracks on the cells' own grid, because the platform's tracks miss it and
# the router spends most of its time on off-grid access.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b next to some cells, so only fill is placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
