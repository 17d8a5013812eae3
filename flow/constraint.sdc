current_design sequencer

# The tick runs at 976.5625 us. It is constrained at 100 ns instead, so that the setup
# figure still tells a slow path from a good one, and a faster tick stays possible.
set tick_period 100.0
create_clock -name tick -period $tick_period [get_ports tick]
set_clock_uncertainty 0.25 [get_clocks tick]
set_clock_transition 0.5 [get_clocks tick]

# start and rst_n come from logic asynchronous to the tick. They are timed as if they
# moved a fifth of a period after it, which also covers the recovery and removal of rst_n.
set_input_delay [expr {0.2 * $tick_period}] -clock tick [get_ports {start rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# level shifters of the test multiplexer and the top cell's wiring
set_output_delay [expr {0.2 * $tick_period}] -clock tick [all_outputs]
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
