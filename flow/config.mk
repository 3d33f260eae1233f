# rx_ctrl on ihp-sg13g2, read by the stock ORFS makefile through DESIGN_CONFIG

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE = $(FLOW_DIR)/rx_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC sizes for clk_250 after lock. The platform would take the first period in
# the SDC, which is clk_ref's.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# setup repair margin
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The core is sized from the synthesised area at half utilisation, and the
# platform's power ring needs 20 um between core and die.
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's own tracks miss the cells' grid, and routing on the cells'
# pitches takes about a third of the time.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decaps before routing, fill cells after it, then metal fill for the density rules
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/decaps.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# the stock fill covers the core, and this hook the margin around it
export POST_DENSITY_FILL_TCL = $(FLOW_DIR)/margin_fill.tcl

# Metal2 and Metal3 fill at the kit's 0.42 um fill spacing and in many sizes,
# because the platform's coarser pattern leaves both under the 35% minimum.
# The platform sets this after us, hence the override.
override export FILL_CONFIG = $(FLOW_DIR)/fill.json

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
