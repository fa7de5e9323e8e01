current_design sampler_top

# clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# digital ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk reset_n pd}]
set_input_delay -clock clk -max 50 [get_ports {reset_n pd}]
set_input_delay -clock clk -min 0 [get_ports {reset_n pd}]
set_output_delay -clock clk -max 50 [get_ports ready]
set_output_delay -clock clk -min 0 [get_ports ready]
set_load 0.02 [get_ports ready]
