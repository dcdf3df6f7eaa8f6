PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = chop_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/chop_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# Fifteen rows of 124 sites, room for one strap of the kit grid each way,
# inside the margin that the kit's power ring needs.
export DIE_AREA      = 0 0 95.04 94.50
export CORE_AREA     = 17.76 18.9 77.28 75.6
export PLACE_DENSITY = 0.6

# The outputs already own kit drivers sized for the switch gates, so no
# port buffers go between them and the pins.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_drivers.tcl

# TIMING REPAIR AT BOTH CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL  = $(PROJECT_ROOT)/flow/cts_detach.tcl
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/cts_attach.tcl

# ROUTING
# Tracks on the cells' own grid, which the platform's tracks miss.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# No decap cells in the fill, which runs after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
