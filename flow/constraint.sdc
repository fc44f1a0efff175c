# Sequencer constraints

source /opt/signoff/sdc.tcl

# Tester clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# Reset
# The tester releases rst_n on its own clock, so rst_n is timed like a
# synchronous input and its recovery and removal are checked.
set_input_delay {*}$outside -max 20 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# Asynchronous inputs
# pump_en, test_en and step change with no fixed relation to clk. A fifth of
# the period keeps their paths to the first register and to the outputs short
# without making them critical.
set asynchronous [get_ports {pump_en test_en step}]
set_input_delay {*}$outside -max 20 $asynchronous
set_input_delay {*}$outside -min 0 $asynchronous

# Outputs to the analog macro
# The macro has no clock. A fifth of the period leaves it time to settle
# before the tester's next edge, and a minimum of 0 keeps the hold check.
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
