step: full-scale differential steps at the start of a track phase
.include cells/sampler.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_source inn_source clk_source pd_source inp inn outp outn clk pd harness

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)

* -0.4 v, up at 2.5 us, down at 7 us, with the rising clock edge
vinp inp_source 0 pwl(0 0.1 2.5u 0.1 2.501u 0.5 7u 0.5 7.001u 0.1)
vinn inn_source 0 pwl(0 0.5 2.5u 0.5 2.501u 0.1 7u 0.1 7.001u 0.5)

.control
set num_threads=1
option reltol=1e-4
save v(vdd) i(vsupply) v(clk) v(xbench.xdut.p2) v(inp) v(inn) v(outp) v(outn) v(xbench.vcm)
tran 0.5n 11.55u 0 2n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let idd = -i(vsupply)
let clk = v(clk)
let p2 = v(xbench.xdut.p2)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vcm = v(xbench.vcm)
let output_common = 0.5 * (v(outp) + v(outn))
wrdata wave.txt vdd idd clk p2 vin vout vcm output_common
.endc
.end
