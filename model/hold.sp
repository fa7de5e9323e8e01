hold: sampling instant on a ramp, long holds of both signs, and a differential charge step
.include cells/sampler.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_source inn_source clk_source pd_source inp inn outp outn clk pd harness

* eleven cycles, clk low from 5.25 us to 15.25 us, one track phase, and low again
vclk clk_source clk_extra pulse(0 {vdd} 0 1n 1n 249n 500n 11)
vextra clk_extra 0 pwl(0 0 15.25u 0 15.251u {vdd} 15.5u {vdd} 15.501u 0)
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)

* ramp from -0.38 v to 0.38 v differential across five whole track phases, reversed late in the first long hold
vinp inp_source 0 pwl(0 0.11 2.25u 0.11 5.25u 0.49 15u 0.49 15.001u 0.11)
vinn inn_source 0 pwl(0 0.49 2.25u 0.49 5.25u 0.11 15u 0.11 15.001u 0.49)

* 1 ua for 10 ns into outp and out of outn
iinject_p 0 inject_p pwl(0 0 11.5u 0 11.501u 1u 11.51u 1u 11.511u 0)
vsense_p inject_p outp 0
iinject_n inject_n 0 pwl(0 0 11.5u 0 11.501u 1u 11.51u 1u 11.511u 0)
vsense_n outn inject_n 0

* windows: held slope before and after the charge step, in the second long hold, and the ramp
vcase case 0 pwl(0 0 2.5u 0 2.501u 4 5.1u 4 5.101u 0 6u 0 6.001u 1 11.4u 1 11.401u 0
+ 11.8u 0 11.801u 2 14.9u 2 14.901u 0 16.5u 0 16.501u 3 24.9u 3 24.901u 0)
rcase case 0 1meg

.control
set num_threads=1
* the held slopes are a fraction of a microvolt per microsecond, which looser tolerances bury in integration error
option reltol=1e-6 abstol=1e-14 vntol=1e-9
save v(vdd) v(clk) v(case) v(xbench.xdut.p2) v(inp) v(inn) v(inp_source) v(inn_source) v(outp) v(outn)
+ i(vsense_p) i(vsense_n)
tran 0.5n 25u 0 20n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let clk = v(clk)
let p2 = v(xbench.xdut.p2)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let source_p = v(inp_source)
let source_n = v(inn_source)
let inject = (i(vsense_p) + i(vsense_n)) / 2
wrdata wave.txt vdd clk case p2 vin vout source_p source_n inject
.endc
.end
