export APATRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = apatrim_logic
export DESIGN_NICKNAME = apatrim_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(APATRIM_ROOT)/rtl/apatrim_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(APATRIM_ROOT)/flow/constraint.sdc

# the kit's corners nearest 1.62 to 1.98 V and 0 to 70 C; run.sh times the other
# temperature of each too
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
