FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ARRIMAP_ROOT := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

include $(ARRIMAP_ROOT)/rtl/Makefile.inc

export DESIGN_NAME = arrimap_logic
export DESIGN_NICKNAME = arrimap_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(ARRIMAP_ROOT)/,$(filter-out rtl/arrimap_cosim.sv,$(RTL_SOURCES)))
export SDC_FILE = $(FLOW_DIR)/arrimap_logic.sdc

# The platform's clock gate model becomes the kit's integrated clock gating cell only with this define
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# Timing corners
# The flow repairs setup at the slow corner and hold at both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.60

# The router's pin access checks every pair of access patterns of each two abutting cells, which took
# 6 to 8 CPU minutes at each of its two calls. A site of padding on each side of every cell keeps most
# cells apart and brings it under 2 CPU minutes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
