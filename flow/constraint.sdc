# test_controller: 1 MHz clock, registered outputs

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# test_mode and comp are asynchronous and meet two-flop synchronisers, so
# these delays only keep the input buffers and the reset tree sensible.
set inputs [list [get_ports rst_n] [get_ports test_mode] [get_ports comp]]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
