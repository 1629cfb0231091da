export DESIGN_NAME = fracsar_logic
export PLATFORM = sky130hd

PROJECT_DIR := $(realpath $(dir $(DESIGN_CONFIG))..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/fracsar_lut_pkg.sv $(PROJECT_DIR)/rtl/fracsar_logic.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35

# The grid puts a VDD strap on the last core column, so the pins need room beside it.
export CORE_MARGIN = 5

# At a density of 0.6 the detailed router took three times as long to clear its markers.
export PLACE_DENSITY = 0.45

# One free site each side keeps conb_1 clear of npc.2 wherever a tie cell lands.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export OR_SEED = 1
