.include clock_generator.spice
.include booster.spice
.include input_switches.spice
.include bottom_switches_iq.spice
.include hold_switch.spice
.include hold_capacitors.spice

* the quadrature pair on drawn leaves: channels i and q each have their own
* input switches, bottom switches, hold switch and hold capacitor array,
* mirrored about the pair's axis; one clock generator, one track booster and
* one early booster on the axis serve both, so that one ge edge sets both
* sampling instants
* the bottom switches are four times as wide as the single core's, to bound
* the skew that their threshold mismatch gives between the channels
.subckt sampler_iq_core vdd vss inp_i inn_i inp_q inn_q vcm outp_i outn_i outp_q outn_q clk pd
+ track_drive stopped
xclock vdd vss clk pd track_drive track_plate_b early_drive early_plate_b p2 stopped clock_generator
* one track booster for both channels: its 5.5 pf holds cb above 9 cg + 4 cv
* with both sets of input switch gates, and its timing does not set the
* sampling instant
xtrack vdd vss track_drive track_plate_b gt vb_track booster
* one early booster, one ge net to the bottom switches of both channels
xearly vdd vss early_drive early_plate_b ge vb_early booster

* channel i
xinput_i inp_i inn_i sp_i sn_i gt vss input_switches
xbottom_i outp_i outn_i vcm ge vss bottom_switches_iq
xhold_i sp_i sn_i p2 vss hold_switch
xcap_i outp_i outn_i sp_i sn_i vss hold_capacitors

* channel q, the mirror image of channel i
xinput_q inp_q inn_q sp_q sn_q gt vss input_switches
xbottom_q outp_q outn_q vcm ge vss bottom_switches_iq
xhold_q sp_q sn_q p2 vss hold_switch
xcap_q outp_q outn_q sp_q sn_q vss hold_capacitors

* wiring between the blocks, estimated from the floorplan of the pair in the
* design notes ("Floorplan of the quadrature pair") at 0.1 ff/um, the figure
* that the single core's estimates used and its extraction bore out; the
* wiring inside the drawn leaves comes from their extraction
* gt: trunk of 20 um from the track booster at the top of the axis, then a
* branch of 120 um to the input switches at the outer edge of each channel
cw_gt gt vss 26f
* ge: trunk of 20 um from the early booster at the foot of the axis, then a
* branch of 50 um to the bottom switches beside the axis in each channel
cw_ge ge vss 12f
* per channel: input switches to the array and the hold switch, 50 um; array
* to the bottom switches and the output pin, 100 um; input pin to the input
* switches at the outer edge, 50 um
cw_sp_i sp_i vss 5f
cw_sn_i sn_i vss 5f
cw_sp_q sp_q vss 5f
cw_sn_q sn_q vss 5f
cw_outp_i outp_i vss 10f
cw_outn_i outn_i vss 10f
cw_outp_q outp_q vss 10f
cw_outn_q outn_q vss 10f
cw_inp_i inp_i vss 5f
cw_inn_i inn_i vss 5f
cw_inp_q inp_q vss 5f
cw_inn_q inn_q vss 5f
* vcm: pin to the bottom switches of both channels, 100 um each
cw_vcm vcm vss 20f
* p2: clock generator on the axis to the hold switch at the outer edge of each
* channel, 120 um each
cw_p2 p2 vss 24f
* clock generator to the two boosters beside it on the axis, 30 um each
cw_td track_drive vss 3f
cw_tp track_plate_b vss 3f
cw_ed early_drive vss 3f
cw_ep early_plate_b vss 3f
* clk and pd pins to the clock generator, 50 um each
cw_clk clk vss 5f
cw_pd pd vss 5f
.ends sampler_iq_core

* the macro, with the wake-up logic from the routed netlist that the
* including deck brings in, whose ports the flow's write_cdl orders by name
.subckt sampler_iq vdd vss inp_i inn_i inp_q inn_q vcm outp_i outn_i outp_q outn_q clk pd ready
xcore vdd vss inp_i inn_i inp_q inn_q vcm outp_i outn_i outp_q outn_q clk pd track_drive stopped
+ sampler_iq_core
xwake ready stopped track_drive vss vdd wake_control
* logic block beside the clock generator on the axis, 50 um from track_drive
* and 100 um to the pin
cw_ready ready vss 10f
.ends sampler_iq
