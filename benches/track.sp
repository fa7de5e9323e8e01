track: five-level differential staircase
.include cells/sampler.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_source inn_source clk_source pd_source inp inn outp outn clk pd harness

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)

* staircase, changed in the middle of hold
vinp inp_source 0 pwl(0 0.4 1.375u 0.4 1.38u 0.1 1.875u 0.1 1.88u 0.5 2.375u 0.5 2.38u 0.3
+ 2.875u 0.3 2.88u 0.2 3.375u 0.2 3.38u 0.5 3.875u 0.5 3.88u 0.1 4.375u 0.1 4.38u 0.4
+ 4.875u 0.4 4.88u 0.2 5.375u 0.2 5.38u 0.3)
vinn inn_source 0 pwl(0 0.2 1.375u 0.2 1.38u 0.5 1.875u 0.5 1.88u 0.1 2.375u 0.1 2.38u 0.3
+ 2.875u 0.3 2.88u 0.4 3.375u 0.4 3.38u 0.1 3.875u 0.1 3.88u 0.5 4.375u 0.5 4.38u 0.2
+ 4.875u 0.2 4.88u 0.4 5.375u 0.4 5.38u 0.3)

.control
set num_threads=1
option reltol=1e-4
save v(vdd) i(vsupply) v(clk) v(pd) v(xbench.xdut.p2) v(inp) v(inn) v(outp) v(outn)
+ v(xbench.vcm) v(xbench.xdut.gt) v(xbench.xdut.ge)
tran 0.5n 6.1u 0 2n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let idd = -i(vsupply)
let clk = v(clk)
let pd = v(pd)
let p2 = v(xbench.xdut.p2)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vcm = v(xbench.vcm)
let gate_track = v(xbench.xdut.gt)
let gate_early = v(xbench.xdut.ge)
wrdata wave.txt vdd idd clk pd p2 vin vout vcm gate_track gate_early
.endc
.end
