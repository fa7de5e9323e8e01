.include clock_generator.spice
.include booster.spice
.include input_switches.spice
.include bottom_switches.spice
.include hold_switch.spice
.include hold_capacitors.spice

.subckt sampler_core vdd vss inp inn vcm outp outn clk pd track_drive
xclock vdd vss clk pd track_drive track_plate_b early_drive early_plate_b p2 clock_generator
xtrack vdd vss track_drive track_plate_b gt booster
xearly vdd vss early_drive early_plate_b ge booster
xinput inp inn sp sn gt vss input_switches
xbottom outp outn vcm ge vss bottom_switches
xhold sp sn p2 vss hold_switch
xcap outp outn sp sn vss hold_capacitors

* top-level routes
* estimated at 0.1 ff/um for a floorplan with the hold capacitor array in the
* middle and the switches and boosters along its side. The wiring inside the
* drawn cells comes from their extraction and is not repeated here, so a
* schematic run leaves it out.
* booster out to the input switch gates, 100 um
cw_gt gt vss 10f
* early booster to the bottom switches, 100 um; their gate line is drawn now
cw_ge ge vss 10f
* input switches to the array and the hold switch, 50 um each
cw_sp sp vss 5f
cw_sn sn vss 5f
* array to the bottom switches and the output pins, 100 um each
cw_outp outp vss 10f
cw_outn outn vss 10f
* pins to the input switches, 200 um each
cw_inp inp vss 20f
cw_inn inn vss 20f
* pin to both bottom switches, 300 um
cw_vcm vcm vss 30f
* clock generator to the hold switch and the boosters, 50 um each
cw_p2 p2 vss 5f
cw_td track_drive vss 5f
cw_tp track_plate_b vss 5f
cw_ed early_drive vss 5f
cw_ep early_plate_b vss 5f
.ends sampler_core

* the macro, with the wake-up logic from the routed netlist that the
* including deck brings in, whose ports the flow's write_cdl orders by name
.subckt sampler vdd vss inp inn vcm outp outn clk pd ready
xcore vdd vss inp inn vcm outp outn clk pd track_drive sampler_core
xwake pd ready track_drive vss vdd wake_control
* logic block beside the clock generator, 50 um from the track drive and 100 um to the pin
cw_ready ready vss 10f
.ends sampler
