# Settings of the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2, sg13g2_stdcell)
# shared by the project's logic (flow/jb_decim.mk, flow/jb_ctrl.mk), included after DESIGN_NAME and
# JB_FLOW are set. Run by flow/run.py, each design in its own folder under build/flow (WORK_HOME).
export PLATFORM        = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)
export SYNTH_HDL_FRONTEND = slang
# ABC maps for area: at 384 kHz every path has microseconds to spare
export ABC_AREA        = 1
export SDC_FILE        = $(JB_FLOW)/$(DESIGN_NAME).sdc
# the SDC again after the clock tree (SDC_FILE is unset by then)
export JB_SDC          = $(JB_FLOW)/$(DESIGN_NAME).sdc

# timed and repaired at the slow and the fast corner of the kit's Liberty
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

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
