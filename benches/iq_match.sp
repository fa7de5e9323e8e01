iq_match: one tone on bin 15 of 32 at 2 ms/s on both channels of the pair, for gain match and skew
.include cells/sampler_iq.spice
.include benches/fixture.spice
.include benches/fixture_iq.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_i_source inn_i_source inp_q_source inn_q_source clk_source pd_source
+ inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q clk pd harness_iq

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)

* 15/32 of 2 mhz, 0.2 v a side in antiphase, the same tone and phase on both
* channels, so that the channels' tones differ only by the pair's mismatch
vinp_i inp_i_source 0 sin(0.3 0.2 937.5k)
vinn_i inn_i_source 0 sin(0.3 -0.2 937.5k)
vinp_q inp_q_source 0 sin(0.3 0.2 937.5k)
vinn_q inn_q_source 0 sin(0.3 -0.2 937.5k)

.control
set num_threads=1
* the sfdr deck's tolerances; make precision halves them and doubles the record
option reltol=1e-5 abstol=1e-13 vntol=1e-7 trtol=12 bypass=1
save v(vdd) v(xbench.xdut.p2) v(inp_i_source) v(inn_i_source) v(inp_q_source) v(inn_q_source)
+ v(outp_i) v(outn_i) v(outp_q) v(outn_q)
* 0.6 us of power-down, four samples of wake-up and the 32-sample record
tran 0.5n 19.05u 0 8n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let p2 = v(xbench.xdut.p2)
let source_i = v(inp_i_source) - v(inn_i_source)
let vout_i = v(outp_i) - v(outn_i)
let source_q = v(inp_q_source) - v(inn_q_source)
let vout_q = v(outp_q) - v(outn_q)
wrdata wave.txt vdd p2 source_i vout_i source_q vout_q
.endc
.end
