export DESIGN_NAME = prism_sar
export PLATFORM = sky130hd

# SOURCES
PRISM_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(PRISM_FLOW)../rtl/prism_sar.sv)
export SDC_FILE = $(PRISM_FLOW)prism_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# CORNERS
# At 1.60 V the cold ss view is slower than the hot one, and the cold ff view has the least hold.
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR AND SEED
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export OR_SEED = 7
