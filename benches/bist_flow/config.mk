export DESIGN_NAME = pixel_tile_bist
export DESIGN_NICKNAME = pixel_tile_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BIST_ROOT)/rtl/march_c_bist.sv \
                       $(BIST_ROOT)/rtl/test_mux.sv \
                       $(BIST_ROOT)/rtl/pixel_tile_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BIST_ROOT)/benches/bist_flow/pixel_tile_bist.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# Fanout of 8 in the kit's Liberty binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment, to speed up routing
export MAKE_TRACKS = $(BIST_ROOT)/benches/bist_flow/make_tracks.tcl
export FASTROUTE_TCL = $(BIST_ROOT)/benches/bist_flow/fastroute.tcl

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(BIST_ROOT)/benches/bist_flow/corner_slack.tcl
