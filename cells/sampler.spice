.include sampler_core.spice

* the macro, with the wake-up logic from the routed netlist that the
* including deck brings in, whose ports the flow's write_cdl orders by name
.subckt sampler vdd vss inp inn vcm outp outn clk pd ready
xcore vdd vss inp inn vcm outp outn clk pd track_drive sampler_core
xwake pd ready track_drive vss vdd wake_control
.ends sampler
