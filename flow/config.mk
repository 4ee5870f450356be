# ===========================================================================
# config.mk : ORFS configuration of the lock detector on sky130hd
# ===========================================================================
LOCKDET_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LOCKDET_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sololock_lockdet
export DESIGN_NICKNAME    = sololock_lockdet
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(LOCKDET_DIR)../rtl/sololock_lockdet.sv
export SDC_FILE           = $(LOCKDET_DIR)sololock_lockdet.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LOCKDET_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LOCKDET_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN  = 0.05

# floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55

# The tree's timing repair runs in POST_CTS_TCL, once the tap's clear gates
# have been taken off the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(LOCKDET_DIR)post_cts.tcl
