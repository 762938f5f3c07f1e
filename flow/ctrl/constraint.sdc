current_design fib3x_ctrl

set clk_period 80
create_clock -name clk -period $clk_period [get_ports clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk en}]
set_driving_cell -lib_cell sg13g2_inv_1 [get_ports rail]
set_load 0.01 [get_ports run]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and rail are asynchronous to clk and enter the synchroniser, so they get no hold check.
# the zero input delay only starts their paths, and the 5 ns bound keeps both flip-flops'
# inputs next to the ports instead of leaving them unconstrained.
set async_inputs [get_ports {en rail}]
set_input_delay 0 -clock clk $async_inputs
set_false_path -hold -from $async_inputs
set_max_delay 5 -ignore_clock_latency -from $async_inputs

# run goes to the self-timed phase generator, which has no clock relation to this logic. the
# zero output delay only ends its paths, which get no hold check. every path into run (the park
# gate from en and rail above, and the second flip-flop from the clk port) is bounded to 5 ns,
# well inside a 40 ns phase.
set_output_delay 0 -clock clk [get_ports run]
set_false_path -hold -to [get_ports run]
set_max_delay 5 -from [all_registers -clock_pins] -to [get_ports run]
