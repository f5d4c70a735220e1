current_design rimtank_logic

# clocks
set period 12.8
create_clock -name clk -period $period [get_ports clk_i]

# the highest band gives fb near 181 MHz, so 5 ns leaves some margin
create_clock -name fb -period 5.0 [get_ports fb_i]

set_clock_uncertainty 0.1 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports against the reference domain
set inputs [get_ports {reg_addr_i[*] reg_wdata_i[*] reg_we_i}]
set budget [expr {0.3 * $period}]
set_input_delay -clock clk -max $budget $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max $budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The Gray count from fb is only bounded, to one fb period, so that its bits
# reach the first synchroniser stage in the order they change.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk] 5.0
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]

# Reset is asserted asynchronously and released through a synchroniser in
# each domain, so only its delay to the first stages is bounded.
set_max_delay -ignore_clock_latency -from [get_ports rst_ni] 5.0
set_false_path -hold -from [get_ports rst_ni]
