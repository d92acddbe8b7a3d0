# trabrok_ctrl through the stock OpenROAD flow, platform ihp-sg13g2
# make -C $FLOW_HOME DESIGN_CONFIG=<root>/flow/config.mk (flow/run.py sets WORK_HOME)

TRABROK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
TRABROK_ROOT := $(abspath $(TRABROK_FLOW)/..)
TRABROK_KIT  := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = trabrok_ctrl
export DESIGN_NICKNAME = trabrok_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog through Yosys' built-in read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(TRABROK_ROOT)/rtl/trabrok_ctrl.sv
export SDC_FILE           = $(TRABROK_FLOW)/constraint.sdc
# SDC_FILE is unset after floorplan; the post-CTS hook reads this one
export TRABROK_SDC        = $(TRABROK_FLOW)/constraint.sdc

# repair at both corners, the kit's own Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TRABROK_KIT)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(TRABROK_KIT)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# about 83 cells, 1530 um2: a 75 um square core inside the 17.5 um ring margin
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.60

# the kit's fanout limit of 8 binds the tree: small leaf clusters, buffered root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# port budgets follow the built tree: repair after sourcing the SDC again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRABROK_FLOW)/post_cts.tcl

# tracks on the cells' grid, and the router's layer adjustment
export MAKE_TRACKS   = $(TRABROK_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TRABROK_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# after the final report: setup and hold slack at each corner
export POST_FINAL_REPORT_TCL = $(TRABROK_FLOW)/final_corners.tcl
