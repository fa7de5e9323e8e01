power_on: supply ramp from 0 v with pd high, then release with the clock running
.include cells/sampler.spice
.include benches/fixture.spice
.include build/flow/wake_control.spice

* pd follows the supply up, as the system must keep it high during the ramp
vsupply vdd 0 pwl(0 0 2u {vdd})
xbench vdd 0 inp_source inn_source clk_source pd_source inp inn outp outn clk pd ready harness_ready
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vpd pd_source 0 pwl(0 0 2u {vdd} 3.35u {vdd} 3.351u 0)
vcase case 0 pwl(0 0 3.4u 0 3.401u 1)
rcase case 0 1meg

* the inputs come up with the supply
vinp inp_source 0 pwl(0 0 2u 0.49)
vinn inn_source 0 pwl(0 0 2u 0.11)

.control
set num_threads=1
option reltol=1e-4
save v(vdd) i(vsupply) v(clk) v(pd) v(case) v(xbench.xdut.xcore.p2) v(xbench.xdut.xcore.gt) v(inp) v(inn) v(outp) v(outn) v(xbench.xdut.xcore.vb_track) v(xbench.xdut.xcore.vb_early) v(ready)
tran 0.5n 10.5u 0 2n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let idd = -i(vsupply)
let clk = v(clk)
let pd = v(pd)
let p2 = v(xbench.xdut.xcore.p2)
let gate_track = v(xbench.xdut.xcore.gt)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vb_track = v(xbench.xdut.xcore.vb_track)
let vb_early = v(xbench.xdut.xcore.vb_early)
let ready = v(ready)
wrdata wave.txt vdd idd clk pd case p2 gate_track vin vout vb_track vb_early ready
.endc
.end
