#-------------------------------------------------------------------------------
# config.mk                Sequencer design for the ORFS flow
#-------------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR     := $(abspath $(FLOW_DESIGN_DIR)/../..)
KIT_LIB_DIR     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

#---- Design -------------------------------------------------------------------
export DESIGN_NAME        = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#---- Corners ------------------------------------------------------------------
# Timing is repaired at both corners, with the kit's Liberty that sign-off reads
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

#---- Floorplan and placement --------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

#---- Clock tree ---------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

#---- Routing ------------------------------------------------------------------
export MAKE_TRACKS          = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL        = $(FLOW_DESIGN_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/fill.tcl

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
