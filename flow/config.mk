# mdll_ctrl on the stock asap7 flow
PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)

export PLATFORM    = asap7
export DESIGN_NAME = mdll_ctrl
export DESIGN_NICKNAME = mdll_ctrl

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/mdll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(PROJECT_FLOW)/mdll_ctrl.sdc

# Leave adders to ABC
# The kit's half and full adders time SN from their CON output, and hold repair after the tree
# stops on them (ODB-1200), so no adder cell is mapped.
export ADDER_MAP_FILE =

# Synthesise at the slow library, then repair and time at both ends
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Per-corner slack for the flow script, from the final report's own session
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/corner_report.tcl
