# Test controller constraints

current_design kindle_test

# Tester clock at twenty times the recommended 1 MHz
set clk_period 50.0
create_clock -name tck -period $clk_period [get_ports TCK]

# Tester inputs and serial output
# PG_LV is asynchronous and enters through the two-flop synchroniser. It is timed like the tester's
# inputs rather than cut, so that every endpoint stays constrained.
set tester_inputs [list TRST_N TEST_EN SHIFT_EN WIN_LO* WIN_HI* PG_LV]
set_input_delay -max [expr $clk_period * 0.2] -clock tck [get_ports $tester_inputs]
set_input_delay -min 0 -clock tck [get_ports $tester_inputs]
set_output_delay -max [expr $clk_period * 0.2] -clock tck [get_ports {SO HOLD CLEAR LOAD_EN}]
set_output_delay -min 0 -clock tck [get_ports {SO HOLD CLEAR LOAD_EN}]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
