# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# The outputs reach the cell latches, which take CLK straight from its pin, and the inputs come from
# the comparators and the code source on the same edge, so both budgets count from the clock port.
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# LO SYNC
# lo_sync comes from the LO source with no fixed phase to CLK and meets two resynchronising flops.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports lo_sync]
set_false_path -hold -from [get_ports lo_sync]
