export DESIGN_NAME = ctia_seq
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/ctia_seq.sv)
export SDC_FILE           = $(FLOW_DIR)/ctia_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# No library reaches 125 C or 1.98 V. Each process corner is timed at both of its temperature ends, because at
# 1.60 V the cells were slower at -40 C than at 100 C. At ff the worst hold slack fell by 38 ps from 1.76 to
# 1.95 V, so the last 30 mV up to 1.98 V is worth about 6 ps, well inside HOLD_SLACK_MARGIN.
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS             = slow_hot slow_cold fast_cold fast_hot
export SLOW_HOT_LIB_FILES  = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_COLD_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES  = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6
