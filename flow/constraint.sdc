# igl_ctrl timing
current_design igl_ctrl

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Ports
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {CODE[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# CMP is asynchronous and lands on a two-flop synchroniser. RST_N asserts asynchronously, and its release is
# harmless on every register except the synchroniser because their next state equals their reset state until
# the synchronised reset rises.
set_false_path -from [get_ports CMP]
set_false_path -from [get_ports RST_N]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
