iq_sfdr: 0.8 vpp differential tone on bin 31 of 64 at 2 ms/s on both channels of the pair
.include cells/sampler_iq.spice
.include benches/fixture.spice
.include benches/fixture_iq.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_i_source inn_i_source inp_q_source inn_q_source clk_source pd_source
+ inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q clk pd harness_iq

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)

* the sfdr deck's tone, 31/64 of 2 mhz, 0.2 v a side in antiphase; channel q
* takes it in quadrature, as the receiver gives it
vinp_i inp_i_source 0 sin(0.3 0.2 968.75k)
vinn_i inn_i_source 0 sin(0.3 -0.2 968.75k)
vinp_q inp_q_source 0 sin(0.3 0.2 968.75k 0 0 90)
vinn_q inn_q_source 0 sin(0.3 -0.2 968.75k 0 0 90)

.control
set num_threads=1
* the sfdr deck's tolerances, which resolve spurs near -80 dbc
option reltol=1e-5 abstol=1e-13 vntol=1e-7 trtol=12 bypass=1
save v(vdd) i(vsupply) v(clk) v(xbench.xdut.p2) v(inp_i) v(inn_i) v(outp_i) v(outn_i)
+ v(inp_q) v(inn_q) v(outp_q) v(outn_q) v(xbench.vcm) v(xbench.xdut.gt) v(xbench.xdut.ge)
+ v(xbench.xdut.vb_track) v(xbench.xdut.vb_early)
tran 0.5n 35.05u 0 8n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let idd = -i(vsupply)
let clk = v(clk)
let p2 = v(xbench.xdut.p2)
let vin_i = v(inp_i) - v(inn_i)
let vout_i = v(outp_i) - v(outn_i)
let vin_q = v(inp_q) - v(inn_q)
let vout_q = v(outp_q) - v(outn_q)
let vcm = v(xbench.vcm)
let gate_track = v(xbench.xdut.gt)
let gate_early = v(xbench.xdut.ge)
let vb_track = v(xbench.xdut.vb_track)
let vb_early = v(xbench.xdut.vb_early)
wrdata wave.txt vdd idd clk p2 vin_i vout_i vin_q vout_q vcm gate_track gate_early vb_track vb_early
.endc
.end
