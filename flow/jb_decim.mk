# jb_decim through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2,
# sg13g2_stdcell): make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/jb_decim.mk, run by flow/run.py
# in a folder under build/flow (WORK_HOME).
JB_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JB_ROOT := $(abspath $(JB_FLOW)/..)

export DESIGN_NAME     = jb_decim
export DESIGN_NICKNAME = jb_decim
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(JB_ROOT)/rtl/jb_decim.sv
export SYNTH_HDL_FRONTEND = slang
# ABC maps for area: at 384 kHz every path has microseconds to spare
export ABC_AREA        = 1
export SDC_FILE        = $(JB_FLOW)/jb_decim.sdc
# the SDC again after the clock tree (SDC_FILE is unset by then)
export JB_SDC          = $(JB_FLOW)/jb_decim.sdc

# timed and repaired at the slow and the fast corner of the kit's Liberty
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan: a 160 um core (the power ring wants 100 um or more) 20 um inside the die
export DIE_AREA        = 0 0 200 200
export CORE_AREA       = 20 20 180 180
export PLACE_DENSITY   = 0.55

# clock tree: Liberty's fanout limit of 8 binds the tree too; repair after it in flow/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(JB_FLOW)/post_cts.tcl

# routing on the cells' grid, with the layer adjustment of flow/fastroute.tcl
export MAKE_TRACKS     = $(JB_FLOW)/make_tracks.tcl
export FASTROUTE_TCL   = $(JB_FLOW)/fastroute.tcl
# fill cells only: the decap cells break rule M1.b
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED         = 1
