current_design cal_sar

# clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# kit buffers drive the pins and take the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# on-chip derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decision
# cmp settles within the first fifth of a cycle after the code moves, and may
# move right after the edge, so hold is checked from zero.
set_input_delay -max 200 -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]

# asynchronous enable and ready
# en and ready move at any time against clk and reach the reset synchroniser, whose
# second stage removes any metastability. Bound that path to a tenth of the period and
# leave its removal unchecked.
set_input_delay 0 -clock clk [get_ports {en ready}]
set_max_delay 100 -ignore_clock_latency -from [get_ports {en ready}]
set_false_path -hold -from [get_ports {en ready}]

# A falling en or ready also forces the outputs to their reset values without the
# clock. Their rising edges reach them only through run, so the direct path carries
# no timing.
set_false_path -from [get_ports {en ready}] -to [all_outputs]

# fast settle
# settle reaches short through one gate and no flop, and may move with the clock
# stopped, so it has no edge to be timed against and the path carries no timing.
set_input_delay 0 -clock clk [get_ports settle]
set_false_path -from [get_ports settle] -to [get_ports short]

# gain step
# gain_in may move at any time. It reaches gain through the select while reset is held and
# through the latch, which short opens with or without the clock, so no path from it is timed.
# The latch enable carries no clock and check_setup lists the latch as unclocked. That gain_in
# is steady as short falls is not checked here.
set_input_delay 0 -clock clk [get_ports gain_in*]
set_false_path -from [get_ports gain_in*]

# trim code, state and gain step to the DAC, the switches and the PGA
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
