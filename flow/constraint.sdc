# Foretune lookup constraints

set period 62.5
set io_share 0.2

# Define the 16 MHz system clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Budget the radio's side of every port
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {$period * $io_share}] -clock clk $inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
