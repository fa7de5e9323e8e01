phases: clock generator driving both boosters, their switches and the hold switch
.include cells/booster.spice
.include cells/input_switches.spice
.include cells/bottom_switches.spice
.include cells/hold_switch.spice

vsupply vdd 0 {vdd}
xdut vdd 0 clk pd track_drive track_plate_b early_drive early_plate_b p2 stopped clock_generator

* pd released during a track phase, so the first whole track phase starts at 1 us
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clk_source clk 100
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)
rpd pd_source pd 100

* next stages as the core connects them
xtrack vdd 0 track_drive track_plate_b gt vb_track booster
xearly vdd 0 early_drive early_plate_b ge vb_early booster
xinput inp inn sp sn gt 0 input_switches
xbottom outp outn vcm ge 0 bottom_switches
xhold sp sn p2 0 hold_switch

* input at mid-range, hold capacitor and sar dac stand-ins, vcm reference
vinput input 0 0.3
rinp input inp 100
rinn input inn 100
csp sp 0 4p
csn sn 0 4p
coutp outp 0 6p
coutn outn 0 6p
vreference reference 0 {vcm}
rvcm reference vcm 100
cvcm vcm 0 20p

.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(clk) v(early_drive) v(track_plate_b)
tran 0.1n 2.4u 0 1n
* end of the third track phase, clk falling at 2.25 us
* each crossing is a new vector, so a crossing that is not found leaves the
* lead undefined and the run fails instead of printing a figure
meas tran supply find v(vdd) at=2.2u
let half = supply / 2
meas tran clk_fall when v(clk)=$&half fall=1 td=2.2u
meas tran early_fall when v(early_drive)=$&half fall=1 td=$&clk_fall
meas tran plate_rise when v(track_plate_b)=$&half rise=1 td=$&clk_fall
let plate_lead_ns = (plate_rise - early_fall) * 1e9
print plate_lead_ns
.endc
.end
