# supplies
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails and straps
# the grid stops at metal4, with vdd near the west edge and vss near the east
# edge, because the macro meets each strap from its own side and keeps metal5
# free for the straps of the design that places it
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -spacing {20.0} -pitch {50.0} -offset {2.0} -starts_with POWER
add_pdn_connect -grid {grid} -layers {met1 met4}
