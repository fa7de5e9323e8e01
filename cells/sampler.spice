.include clock_generator.spice
.include booster.spice
.include input_switches.spice
.include bottom_switches.spice
.include hold_switch.spice
.include hold_capacitors.spice

.subckt sampler vdd vss inp inn vcm outp outn clk pd
xclock vdd vss clk pd track_drive track_plate_b early_drive early_plate_b p2 clock_generator
xtrack vdd vss track_drive track_plate_b gt booster
xearly vdd vss early_drive early_plate_b ge booster
xinput inp inn sp sn gt vss input_switches
xbottom outp outn vcm ge vss bottom_switches
xhold sp sn p2 vss hold_switch
xcap outp outn sp sn hold_capacitors

* wire loads
cw_gt gt vss 40f
cw_ge ge vss 25f
cw_sp sp vss 90f
cw_sn sn vss 90f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_vcm vcm vss 30f
cw_p2 p2 vss 5f
cw_td track_drive vss 5f
cw_tp track_plate_b vss 5f
cw_ed early_drive vss 5f
cw_ep early_plate_b vss 5f
.ends sampler
