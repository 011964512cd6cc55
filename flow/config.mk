#------------------------------------------------------------------------------
# config.mk   Stock flow settings for gl_cal on ihp-sg13g2
#------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Design
export DESIGN_NAME            = gl_cal
export DESIGN_NICKNAME        = gl_cal
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/gl_cal.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# The one-hot state is a packed enum with casts, so the design is read with slang.
export SYNTH_HDL_FRONTEND     = slang

# Corners
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.05

# Floorplan
export CORE_UTILIZATION       = 25
# spread: at 0.60 the en_s buffer tree left setup 8 ps short in the slow library
export PLACE_DENSITY          = 0.50
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# The library's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# The port delays follow the built tree, so timing is repaired after the constraints are read
# again. The flow has unset SDC_FILE by then, so the path is passed as CAL_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CAL_SDC_FILE           = $(SDC_FILE)

# Fill
# Decap cells break M1.b in the kit's deck, so only plain fill is placed.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
