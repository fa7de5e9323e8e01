ripple: sfdr tone on bin 31 of 64 at 2 ms/s, 10 mv peak ripple on vdd in bin 7
.include cells/sampler.spice
.include benches/fixture.spice

* 7/64 of 2 mhz, so its sidebands about the tone fall in bins 24 and 26
vsupply vdd 0 sin({vdd} 10m 218.75k)
xbench vdd 0 inp_source inn_source clk_source pd_source inp inn outp outn clk pd harness

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)

* 31/64 of 2 mhz, 0.2 v a side in antiphase
vinp inp_source 0 sin(0.3 0.2 968.75k)
vinn inn_source 0 sin(0.3 -0.2 968.75k)

.control
set num_threads=1
* the tolerances of the sfdr deck, which resolve spurs near -80 dbc
option reltol=1e-5 abstol=1e-13 vntol=1e-7 trtol=12 bypass=1
save v(vdd) i(vsupply) v(clk) v(xbench.xdut.p2) v(inp) v(inn) v(outp) v(outn)
tran 0.5n 35.05u 0 8n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let idd = -i(vsupply)
let clk = v(clk)
let p2 = v(xbench.xdut.p2)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata wave.txt vdd idd clk p2 vin vout
.endc
.end
