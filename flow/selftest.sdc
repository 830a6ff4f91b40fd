source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name spike -period 10.0 [get_ports spike]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set outside [at_mean_arrival clk]
set inputs [get_ports {start count_min[*] count_max[*]}]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Gray code crossing
# each Gray bit reaches its first flip-flop within one spike period, so that the clock
# domain never samples a code that is two counts apart. Hold across the domains is not judged.
set_max_delay 10.0 -ignore_clock_latency -to [get_pins gray_meta*/D]
set_false_path -hold -to [get_pins gray_meta*/D]

# asynchronous reset
# each domain releases the reset through two flip-flops of its own, so removal is not judged.
# the input delay only gives the path a start. The bound takes the place of its clock relation.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
