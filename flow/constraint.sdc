# azumo_cal at its 1 MHz calibration clock
current_design azumo_cal

set clk_period 1000.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# Surroundings
# Inputs come from kit buffers in the analog chain, and the outputs drive the kit inverters at
# the crossing into the output stage plus a short wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# The comparator fires on the rising edge and settles well inside a fifth of the period. rst_n
# and en are asynchronous, but their release goes through the two reset flip-flops, so a bound
# on their recovery and removal is all they need.
set_input_delay [expr {$clk_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
