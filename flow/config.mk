# Stock OpenROAD flow (ORFS) on the calibration FSM, ihp-sg13g2, run by flow/run.py.
# FLOW_DIR is this folder, set by flow/run.py.
export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cal_fsm.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraints go there under a name of their own
export FSM_SDC = $(FLOW_DIR)/cal_fsm.sdc

# repair for both cell corners, not one
export CORNERS = slow fast
# 0.1 ns of hold margin over the fast corner's repair, so the derated check keeps its slack
export HOLD_SLACK_MARGIN = 0.1

# the power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 at most, and buffers on the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the tree is built first; timing is then repaired against the SDC read again with the tree in place
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# the platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill cells alone: the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# the platform's metal fill
export USE_FILL = 1

# one core, as every sign-off run; the seed is fixed
export NUM_CORES = 1
export OR_SEED = 1
