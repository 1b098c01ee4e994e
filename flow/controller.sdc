current_design controller

# the fastest pump clock is 3 MHz; the period keeps 10% in hand
set period 300
create_clock -name pump_clock -period $period [get_ports clk]
# hold keeps a small uncertainty, so the flow adds no slow delay cells that stall below 1 V
set_clock_uncertainty -setup 1 [get_clocks pump_clock]
set_clock_uncertainty -hold 0.1 [get_clocks pump_clock]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# detector flags and force pins pass through two-flop synchronisers, and the reset is released on the clock
set_input_delay [expr {0.2 * $period}] -clock pump_clock [get_ports {lo1 lo2 force_en force_mode[*] rst_n run}]
set_false_path -from [get_ports {lo1 lo2 force_en force_mode[*] rst_n run}]

set_output_delay [expr {0.2 * $period}] -clock pump_clock [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
