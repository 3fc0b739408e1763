# ----------------------------------------------------------------------------
# config.mk              mt_ctrl on sky130hd for the stock flow
# ----------------------------------------------------------------------------

MT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MT_ROOT := $(abspath $(MT_FLOW)/../..)
MT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = mt_ctrl
export DESIGN_NICKNAME    = mt_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(MT_ROOT)/rtl/mt_ctrl.sv
export SDC_FILE           = $(MT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(MT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(MT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# Keep the grid's via stacks on met3 clear of the edge pins. With a 1 um
# margin the router took 21 iterations to clear a pin against VSS there.
export CORE_MARGIN        = 4

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(MT_FLOW)/corner_report.tcl
