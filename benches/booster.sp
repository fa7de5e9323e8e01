booster: boosted rails in normal operation, pd asserted in track, and clk stopped high
.include cells/sampler.spice
.include benches/fixture.spice

.param stop_time=1m
vsupply vdd 0 {vdd}
xbench vdd 0 inp_source inn_source clk_source pd_source inp inn outp outn clk pd harness

* 13 cycles, then stopped high from 6.5 us for stop_time
vclk clk_source clk_stop pulse(0 {vdd} 0 1n 1n 249n 500n 13)
vstop clk_stop 0 pwl(0 0 6.5u 0 6.501u {vdd} {6.5u+stop_time+0.5u} {vdd} {6.501u+stop_time+0.5u} 0)
* released in track, asserted in track at 4.1 us, released again, asserted at the end of the stop
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0 4.1u 0 4.101u {vdd} 5.1u {vdd} 5.101u 0
+ {6.5u+stop_time} 0 {6.501u+stop_time} {vdd})

* windows: normal run, pd in track, clk stopped high
vcase case 0 pwl(0 0 1.45u 0 1.451u 1 4.0u 1 4.001u 2 5.0u 2 5.001u 0 6.45u 0 6.451u 3
+ {7.5u+stop_time} 3 {7.501u+stop_time} 0)
rcase case 0 1meg

* top of the input range, where the switch gates load the booster most
vinp inp_source 0 0.5
vinn inn_source 0 0.5

.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(clk) v(case) v(xbench.xdut.vb_track) v(xbench.xdut.vb_early)
+ v(xbench.xdut.gt) v(xbench.xdut.ge) v(xbench.xdut.p2)
tran 0.5n 1.0075m 0 10n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let clk = v(clk)
let vb_track = v(xbench.xdut.vb_track)
let vb_early = v(xbench.xdut.vb_early)
let gate_track = v(xbench.xdut.gt)
let gate_early = v(xbench.xdut.ge)
let p2 = v(xbench.xdut.p2)
wrdata wave.txt vdd clk case vb_track vb_early gate_track gate_early p2
.endc
.end
