# cs_ctrl timing constraints

# Sample clock, 2 MHz at most
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# The requests are asynchronous to clk and reach only the first stage of their
# synchronisers, so no path from them is timed.
set_false_path -from [get_ports {en range_req fast_req}]

# The reset is released asynchronously. This is safe because every register other than a
# synchroniser's first stage loads its own reset value at the first edge after release.
set_false_path -from [get_ports rst_n]

# Drive and load of the ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The converter reads pd, speed_fast, valid and range_tag at the falling edge of smp, a
# few ns after the rising edge of clk. range_x8 must reach the range latch before it
# closes at the falling edge.
set_output_delay -max 20 -clock clk [get_ports {pd speed_fast valid range_tag}]
set_output_delay -min 0 -clock clk [get_ports {pd speed_fast valid range_tag}]
set_output_delay -max 20 -clock clk -clock_fall [get_ports range_x8]
set_output_delay -min 0 -clock clk -clock_fall [get_ports range_x8]
