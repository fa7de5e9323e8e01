boost: booster alone, boosted rail at the end of track with both input switch gates as load
.include cells/input_switches.spice

vsupply vdd 0 {vdd}
xdut vdd 0 drive plate_b out vb booster

* nested phases, 500 ns period
* the plate phase lies one 4 ns delay stage inside the drive phase at both ends
vdrive drive_source 0 pulse(0 {vdd} 10n 1n 1n 249n 500n)
rdrive drive_source drive 100
vplate plate_b_source 0 pulse({vdd} 0 14n 1n 1n 241n 500n)
rplate plate_b_source plate_b 100

* both input switches at the top of the input range, where they load out most
xswitches inp inn sp sn out 0 input_switches
vinput input 0 0.5
rinp input inp 100
rinn input inn 100

* hold capacitor stand-ins and the wire to the switch gates
csp sp 0 4p
csn sn 0 4p
cwire out 0 40f

.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(vb)
tran 0.1n 2.3u 0 1n
* fifth track phase, 1 ns before plate_b starts to rise
meas tran vb_end find v(vb) at=2255n
meas tran vdd_end find v(vdd) at=2255n
let boost_ratio = vb_end / vdd_end
print boost_ratio
.endc
.end
