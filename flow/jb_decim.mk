# jb_decim (rtl/jb_decim.sv) through the kit's stock OpenROAD flow: flow/common.mk has the settings.
JB_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME     = jb_decim
export VERILOG_FILES   = $(JB_FLOW)/../rtl/jb_decim.sv
# a 160 um core (the power ring wants 100 um or more) 20 um inside the die; ~11,900 um^2 of cells
export DIE_AREA        = 0 0 200 200
export CORE_AREA       = 20 20 180 180
export PLACE_DENSITY   = 0.55
include $(JB_FLOW)/common.mk
