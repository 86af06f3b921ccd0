# isa_logic on the stock OpenROAD flow, ihp-sg13g2 with sg13g2_stdcell

ISACARRY_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = isa_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ISACARRY_ROOT)/rtl/isa_logic.sv
export SDC_FILE = $(ISACARRY_ROOT)/flow/isa_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at the kit's slow and fast libraries
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired with 50 ps to spare, because timing after routing moves by tens of ps
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# The libraries' fanout limit of 8 binds the clock tree too, at its leaves and at its root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
