# CALIBRATION LOGIC ON SKY130HD
FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_FOLDER)/cal_ctrl.sdc

# CORNERS
# Synthesis maps on the platform's typical view, and every later step times
# and repairs both of these.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

# RUN
export NUM_CORES = 2
export OR_SEED = 7
