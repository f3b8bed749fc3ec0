# Calibration logic on sg13g2_stdcell

export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FILSA_ROOT)/rtl/calibration.sv
export SDC_FILE = $(FILSA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export POST_FINAL_REPORT_TCL = $(FILSA_ROOT)/flow/corner_slack.tcl

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and the global route's layer adjustment
export MAKE_TRACKS = $(FILSA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(FILSA_ROOT)/flow/fastroute.tcl

# Fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
