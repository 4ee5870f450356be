# ===========================================================================
# acq.mk : ORFS configuration of the acquisition logic on sky130hd
# ===========================================================================
ACQ_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ACQ_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sololock_acq
export DESIGN_NICKNAME    = sololock_acq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ACQ_DIR)../rtl/sololock_acq.sv
export SDC_FILE           = $(ACQ_DIR)sololock_acq.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners, as the lock detector's
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(ACQ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(ACQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN  = 0.05

# floorplan
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
