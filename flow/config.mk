export DESIGN_NAME = tubscf_seq
export PLATFORM    = sky130hd

CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(CONFIG_DIR)/../rtl/tubscf_seq.sv)
export SDC_FILE      = $(CONFIG_DIR)/tubscf_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# At 1.60 V the cells are slower cold than hot, so the slow corner is the cold
# one. The kit has no Liberty above 1.95 V, 30 mV short of the macro's 1.98 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1
