.include clock_generator.spice
.include booster.spice
.include input_switches.spice
.include bottom_switches.spice
.include hold_switch.spice
.include hold_capacitors.spice

* every wire between the blocks comes from the extraction of the drawn core,
* so a schematic run leaves the top-level wiring out
.subckt sampler_core vdd vss inp inn vcm outp outn clk pd track_drive stopped
xclock vdd vss clk pd track_drive track_plate_b early_drive early_plate_b p2 stopped clock_generator
xtrack vdd vss track_drive track_plate_b gt vb_track booster
xearly vdd vss early_drive early_plate_b ge vb_early booster
xinput inp inn sp sn gt vss input_switches
xbottom outp outn vcm ge vss bottom_switches
xhold sp sn p2 vss hold_switch
xcap outp outn sp sn vss hold_capacitors
.ends sampler_core
