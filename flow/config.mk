# paths
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = wake_control
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT)/rtl/wake_control.sv
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# timing corners
# the hd cells have Liberty from 1.28 V upwards only, so the nearest slow and
# fast files stand in for the 1.1 to 1.3 V supply
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v65.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the core fills the die, so the macro places the logic with no empty margin
# around it
export DIE_AREA = 0 0 28.98 29.92
export CORE_AREA = 0 0 28.98 29.92
export PDN_TCL = $(PROJECT)/flow/pdn.tcl

# pins and routing
# the macro meets the logic on its west side and feeds it from the metal4
# straps, so signals stay on metal1 to metal3. The clock's range must hold two
# layers, so it starts at metal2
export PLACE_PINS_ARGS = -exclude top:* -exclude right:* -exclude bottom:* -min_distance 2
export MAX_ROUTING_LAYER = met3
export MIN_CLK_ROUTING_LAYER = met2

export NUM_CORES = 2

# port buffers
# buffer_ports picks the delay cell clkdlybuf4s50_1, whose 1.1 V delay puts the
# rise of ready behind the start of the fourth hold phase at ss_cold
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# clock tree
# the smallest clock buffers and no dummy loads, for three registers
export CTS_ARGS = -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load -repair_clock_nets

# the stock flow resets the clock's duty cycle after global routing
export WAKE_CONTROL_SDC = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(PROJECT)/flow/restore_clock.tcl
