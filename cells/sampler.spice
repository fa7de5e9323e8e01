.include sampler_core.spice

* the macro, with the wake-up logic from the routed netlist that the
* including deck brings in, whose ports the flow's write_cdl orders by name
.subckt sampler vdd vss inp inn vcm outp outn clk pd ready
xcore vdd vss inp inn vcm outp outn clk pd track_drive stopped sampler_core
xwake ready stopped track_drive vss vdd wake_control
.ends sampler
