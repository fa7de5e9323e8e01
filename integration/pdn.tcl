# the macro names its supplies vdd and vss, which the stock connections miss
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^vss$} -ground

source $::env(PLATFORM_DIR)/pdn.tcl
