# ORFS design configuration for adc_ctrl on ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = adc_ctrl
export PLATFORM    = ihp-sg13g2

# design
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/adc_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners, from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl

# Liberty limits every pin to a fanout of 8, clock buffers included, so clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells stay out of the fill, which runs after detailed routing, where they were not DRC clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack beside the flow's own worst over both corners
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
