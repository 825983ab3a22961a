current_design citram4_seq

set clock_period 5.0
set io_fraction  0.2

create_clock -name clk -period $clock_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# USER SIDE
set user_inputs [list [get_ports req] [get_ports we] [get_ports rst_n] \
                     [get_ports {addr_in[*]}] [get_ports {din_in[*]}]]
set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk $user_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $user_inputs
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# ready comes from the VDD detector with no clock and enters the synchroniser.
set_input_delay 0 -clock clk [get_ports ready]
set_false_path -from [get_ports ready]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
