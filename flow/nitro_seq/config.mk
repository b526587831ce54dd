# nitro_seq on ihp-sg13g2, for the stock ORFS flow (scripts/seq_flow.sh)

NITRO_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NITRO_ROOT := $(abspath $(NITRO_FLOW_DIR)/../..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = nitro_seq

export VERILOG_FILES = $(NITRO_ROOT)/rtl/nitro_seq.sv
export SDC_FILE = $(NITRO_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.5

# Leaves are clustered by 8 at most and the root is buffered every 100 um,
# because the Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
