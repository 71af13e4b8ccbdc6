current_design basil_sequencer

create_clock -name clk -period 10.0 [get_ports clk]

# The host drives the inputs from the same 100 MHz clock, and up, mid and down reach the translators
# as plain levels, so 2 ns is budgeted outside the block on each side, for setup and hold alike.
set inputs [all_inputs -no_clocks]
set_input_delay 2.0 -clock clk $inputs
set_output_delay 2.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# a translator input, the one-hot guards of the other two and their wire
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
