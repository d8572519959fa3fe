current_design cestra_ctrl

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# d comes from the flash's dfxtp flip-flops and the settings from registers on the same clock
set data_inputs [get_ports {d[*] load fast_in trim_in[*]}]
set_input_delay -clock clk -max 2.0 $data_inputs
set_input_delay -clock clk -min 0.2 $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $data_inputs

set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# rst_n is asynchronous and only clears the synchroniser, which times the rest
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
