# Timing of the calibration logic at 50 MHz, fast mode
current_design ormsense_cal

create_clock -name clk -period 20 [get_ports clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# pins registered by the core or the user at the rising edge
set pins_in [get_ports {rst_n mode start_code[*] en we addr[*] din[*]}]
set_input_delay -clock clk -max 4.0 $pins_in
set_input_delay -clock clk -min 0.5 $pins_in
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# q is valid one fast access (at most 6 ns) after the rising edge and is taken at the falling edge
set_input_delay -clock clk -max 6.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {q[*]}]
