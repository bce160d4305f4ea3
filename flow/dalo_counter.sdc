# dalo_counter clocks, derate and tester pins

create_clock -name div_clk -period 5.0 [get_ports div_clk]
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Tester pins
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 2.0 -clock ref_clk $inputs
set_output_delay 2.0 -clock ref_clk [all_outputs]

# The two clocks are asynchronous. Every crossing goes through a two-flop synchroniser or
# is a bus held stable across the acknowledge, so it keeps a bound of one div_clk period
# and no hold check, instead of being cut by a clock group.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
