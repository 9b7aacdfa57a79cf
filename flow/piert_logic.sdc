current_design piert_logic

# CLOCK
# 1.2 MHz, both edges used
set period 833.333
create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator settles within 200 ns of cmp_clk rising and is read on the
# falling edge half a cycle later. rst_n is asynchronous: the sequencer takes
# a late release as a lost cycle.
set_input_delay -clock clk -max 200.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]
set_input_delay -clock clk [expr 0.2 * $period] [get_ports {test trim[*] gtrim[*] ramp_start ramp_full}]
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

# OUTPUTS
set_output_delay -clock clk [expr 0.2 * $period] [all_outputs]
set_load 0.01 [all_outputs]
# the sampler's first clock stage, about 25 fF of gate
set_load 0.03 [get_ports sample]
