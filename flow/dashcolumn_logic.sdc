# dashcolumn_logic timing

current_design dashcolumn_logic

# 4 MHz count clock
# Hold compares an edge with itself, so jitter does not count there.
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays
set synchronous_inputs [get_ports {ahead[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay -clock clk -max 50 $synchronous_inputs
set_input_delay -clock clk -min 0 $synchronous_inputs
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# sleep, hit and rst_n change at any time and each lands only on its own synchroniser
# (rst_n on the asynchronous reset of the reset synchroniser), which resolves the
# metastability, so no path from these ports is timed.
set_false_path -from [get_ports {sleep hit rst_n}]
