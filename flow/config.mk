#==============================================================================
# config.mk
# ORFS design settings of the wake sequencer
#==============================================================================

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------

export DESIGN_NAME        = wake_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#------------------------------------------------------------------------------
# Timing corners
#------------------------------------------------------------------------------

# The stock flow repairs a single corner unless CORNERS is given
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# The final report also writes each corner's worst setup and hold slack
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

# The core must span one met4 and one met5 strap pair of the platform grid
# (27 um pitch), so it is larger than the cells need.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 10 10 50 50
export PLACE_DENSITY      = 0.40
