iq_step: full-scale differential steps at the start of a track phase on both channels of the pair
.include cells/sampler_iq.spice
.include benches/fixture.spice
.include benches/fixture_iq.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_i_source inn_i_source inp_q_source inn_q_source clk_source pd_source
+ inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q clk pd harness_iq

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)

* -0.4 v, up at 2.5 us, down at 7 us, with the rising clock edge
* channel q takes the same steps, so that both channels load the shared gt, ge and vcm at once
vinp_i inp_i_source 0 pwl(0 0.1 2.5u 0.1 2.501u 0.5 7u 0.5 7.001u 0.1)
vinn_i inn_i_source 0 pwl(0 0.5 2.5u 0.5 2.501u 0.1 7u 0.1 7.001u 0.5)
vinp_q inp_q_source 0 pwl(0 0.1 2.5u 0.1 2.501u 0.5 7u 0.5 7.001u 0.1)
vinn_q inn_q_source 0 pwl(0 0.5 2.5u 0.5 2.501u 0.1 7u 0.1 7.001u 0.5)

.control
set num_threads=1
shell mkdir -p i q
option reltol=1e-4
save v(vdd) i(vsupply) v(clk) v(xbench.xdut.p2) v(xbench.vcm)
+ v(inp_i) v(inn_i) v(outp_i) v(outn_i) v(inp_q) v(inn_q) v(outp_q) v(outn_q)
tran 0.5n 11.55u 0 2n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let idd = -i(vsupply)
let clk = v(clk)
let p2 = v(xbench.xdut.p2)
let vcm = v(xbench.vcm)

* channel i
let vin = v(inp_i) - v(inn_i)
let vout = v(outp_i) - v(outn_i)
let output_common = 0.5 * (v(outp_i) + v(outn_i))
wrdata i/wave.txt vdd idd clk p2 vin vout vcm output_common

* channel q
let vin = v(inp_q) - v(inn_q)
let vout = v(outp_q) - v(outn_q)
let output_common = 0.5 * (v(outp_q) + v(outn_q))
wrdata q/wave.txt vdd idd clk p2 vin vout vcm output_common
.endc
.end
