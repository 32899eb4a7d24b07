# jb_ctrl: timing constraints for the kit's stock OpenROAD flow (flow/jb_ctrl.mk). Units: ns, pF.
# Ports (rtl/jb_ctrl.sv): in = {porb, pd, test, clk}, out = {clk_en, hold}.
# Read at floorplan, and again after the clock tree (flow/post_cts.tcl, with ::clock_tree_built set).
current_design jb_ctrl

# the logic's clock, in[0]: the channel clock, 384 kHz, gated by clk_en in the clock generator
set clk_period 2604.167
create_clock -name clk -period $clk_period [get_ports {in[0]}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: driven by a kit buffer, loaded by 10 fF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {in[*]}]
set_load 0.01 [all_outputs]

# porb, pd and test change at any time, with no clock. porb and pd reach every register through the
# asynchronous reset (porb & ~pd); its release is taken up by the three-stage shift register rs while the
# count stays at its reset values. test enters the two-stage synchroniser ts, and reaches clk_en
# through the comparison without the clock. Each path from them keeps a bound of 200 ns and no hold check.
set async_inputs [get_ports {in[3] in[2] in[1]}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay 200 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# hold and clk_en go to the clock generator's gates, read within 100 ns of the rising edge
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max 100 [all_outputs]
