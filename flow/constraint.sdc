current_design wake_control

# clock
# the registers take the falling edge at the end of each track phase, and the
# shortest track phase lasts 220 ns
create_clock -name track_drive -period 500 -waveform {0 220} [get_ports track_drive]
set_clock_uncertainty 0.1 [get_clocks track_drive]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports track_drive]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports stopped]
set_load 0.02 [get_ports ready]

# the release latch sets in hold, before the first track phase starts, so
# stopped is timed from the rising edge to the first falling edge
set_input_delay -clock track_drive -max 10 [get_ports stopped]
set_input_delay -clock track_drive -min 0 [get_ports stopped]

# the SAR logic reads ready 50 ns into the hold phase
set_output_delay -clock track_drive -clock_fall -max 450 [get_ports ready]
set_output_delay -clock track_drive -clock_fall -min 0 [get_ports ready]
