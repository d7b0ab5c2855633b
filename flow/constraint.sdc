# lna_sequencer timing constraints

current_design lna_sequencer

# tester clock, 50 MHz at most
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
# cmp, rst_n and test_en are asynchronous to clk. They are timed against it
# with a fifth of the period anyway, so that the synchronizers and the reset
# release see short, buffered paths.
set inputs [get_ports {rst_n test_en cmp}]
set outputs [get_ports {loop_en level pass done}]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_load 0.01 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
