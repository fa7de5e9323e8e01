ready: drawn macro, power-down released once in mid-track, the sample at which ready rises
.include cells/sampler.spice
.include benches/fixture.spice
.include build/flow/wake_control.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_source inn_source clk_source pd_source inp inn outp outn clk pd ready harness_ready

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
* released at 0.6 us in mid-track. The fourth track phase ends at 2.75 us, and
* the fifth, up to 3.25 us, lets a late ready be counted
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)

vinp inp_source 0 0.49
vinn inn_source 0 0.11

.control
set num_threads=1
option reltol=1e-4
* the macro is simulated flat from its layout, so the core's nets are xcore_*
save v(vdd) v(clk) v(pd) v(xbench.xdut.xcore_p2) v(xbench.xdut.xcore_gt) v(ready)
tran 0.5n 3.4u 0 2n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let clk = v(clk)
let pd = v(pd)
let p2 = v(xbench.xdut.xcore_p2)
let gate_track = v(xbench.xdut.xcore_gt)
let ready = v(ready)
wrdata wave.txt vdd clk pd p2 gate_track ready
.endc
.end
