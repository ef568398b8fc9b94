# ------------------------------------------------------------------------------
# config.mk  ORFS settings for uvov_ctrl on sky130hd
# ------------------------------------------------------------------------------

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = uvov_ctrl
export DESIGN_NICKNAME = uvov_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/uvov_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with some margin because the flow times both corners in
# one session, while the final figures load each corner on its own.
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and run
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

export OR_SEED   = 42
export NUM_CORES = 2
