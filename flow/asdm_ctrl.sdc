current_design asdm_ctrl

set period 62.5
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS AND OUTPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]
set_input_delay $io_delay -clock clk [get_ports {lim_lo* lim_hi*}]
set_output_delay $io_delay -clock clk [all_outputs]

# test and carrier are asynchronous and enter through two flip-flops. They
# keep a bound to the first stage and have no hold check.
set_max_delay -ignore_clock_latency -from [get_ports {test carrier}] 10
set_false_path -hold -from [get_ports {test carrier}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
