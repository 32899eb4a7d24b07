# jb_ctrl (rtl/jb_ctrl.sv, the clock generator's reset-hold state logic) through the kit's stock
# OpenROAD flow: flow/common.mk has the settings.
JB_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME     = jb_ctrl
export VERILOG_FILES   = $(JB_FLOW)/../rtl/jb_ctrl.sv
# the power ring's least core, 100 um, 20 um inside the die; a few hundred um^2 of cells
export DIE_AREA        = 0 0 140 140
export CORE_AREA       = 20 20 120 120
export PLACE_DENSITY   = 0.55
include $(JB_FLOW)/common.mk
