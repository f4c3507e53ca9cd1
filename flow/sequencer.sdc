# Clock
create_clock -name clock -period 10 [get_ports clock]
set_clock_uncertainty -setup 0.2 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive, and 20 fF of line and column gates on each output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets, from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]

# reset_n is released on the clock by its driver, at most 2 ns after the edge
set_input_delay {*}$outside -max 2.0 [get_ports reset_n]
set_input_delay {*}$outside -min 0.1 [get_ports reset_n]

# 2 ns outside: the 200 Ohm series line and the column's gates settle in a small part of it
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
