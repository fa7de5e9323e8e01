# the stock write_ref_sdc.tcl redefines the clock at 50% duty after global
# routing, so the constraints are read again to restore the 220 ns track phase
read_sdc $::env(WAKE_CONTROL_SDC)
set_propagated_clock [all_clocks]
