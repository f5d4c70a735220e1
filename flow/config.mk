export DESIGN_NAME = rimtank_logic
export DESIGN_NICKNAME = rimtank_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(RIMTANK_ROOT)/rtl/rimtank_logic*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RIMTANK_ROOT)/flow/rimtank_logic.sdc

# The platform's adder map builds ripple chains of full adders, which left
# 0.19 ns of setup slack at slow through the trim's three chained additions.
# Without it ABC builds faster adders, with 2.2 ns left.
export ADDER_MAP_FILE :=

# both corners repaired, not only the typical library
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.2
