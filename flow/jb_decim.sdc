# jb_decim: timing constraints for the kit's stock OpenROAD flow (flow/jb_decim.mk). Units: ns, pF.
# Read at floorplan, and again after the clock tree (flow/post_cts.tcl, with ::clock_tree_built set).
current_design jb_decim

# the bitstream clock, 384 kHz
set clk_period 2604.167
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: driven by a kit buffer, loaded by 10 fF
set inputs [list [get_ports bs] [get_ports rst]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# bs (and rst, from the same clock domain) change a few ns after the clock's falling edge (the
# comparator hands its bit on then): no sooner than half a period after the rising edge, and within
# 100 ns of it
set_input_delay -clock clk -min [expr {$clk_period / 2}] $inputs
set_input_delay -clock clk -max [expr {$clk_period / 2 + 100}] $inputs
# word, code and valid are read at the next rising edge by the system's registers
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max 500 [all_outputs]
