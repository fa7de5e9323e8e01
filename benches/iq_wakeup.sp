iq_wakeup: power-down released mid-track, mid-hold, just before a track phase, and after short pulses in and at the end of track, on both channels of the pair
.include cells/sampler_iq.spice
.include benches/fixture.spice
.include benches/fixture_iq.spice
.include build/flow/wake_control.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_i_source inn_i_source inp_q_source inn_q_source clk_source pd_source
+ inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q clk pd ready harness_iq_ready

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
* releases at 0.6 us, 8.875 us and 16.995 us, each followed by at least 13
* cycles, then a 3 ns pulse 100 ns into the track phase at 25 us and a 15 ns
* pulse from 5 ns before the clk fall at 32.25 us, each followed by 13 more
vpd pd_source 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0 7.6u 0 7.601u {vdd}
+ 8.875u {vdd} 8.876u 0 15.6u 0 15.601u {vdd} 16.995u {vdd} 16.996u 0
+ 25.1u 0 25.101u {vdd} 25.103u {vdd} 25.104u 0
+ 32.244u 0 32.245u {vdd} 32.259u {vdd} 32.26u 0)

* near full scale, 0.38 v differential
* channel q at the same level, so that both channels load the shared boosters as they wake
vinp_i inp_i_source 0 0.49
vinn_i inn_i_source 0 0.11
vinp_q inp_q_source 0 0.49
vinn_q inn_q_source 0 0.11

.control
set num_threads=1
shell mkdir -p i q
option reltol=1e-4
save v(vdd) i(vsupply) v(clk) v(pd) v(xbench.xdut.xcore.p2) v(xbench.xdut.xcore.gt) v(ready)
+ v(inp_i) v(inn_i) v(outp_i) v(outn_i) v(inp_q) v(inn_q) v(outp_q) v(outn_q)
tran 0.5n 39.1u 0 2n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let idd = -i(vsupply)
let clk = v(clk)
let pd = v(pd)
let p2 = v(xbench.xdut.xcore.p2)
let gate_track = v(xbench.xdut.xcore.gt)
let ready = v(ready)

* channel i
let vin = v(inp_i) - v(inn_i)
let vout = v(outp_i) - v(outn_i)
wrdata i/wave.txt vdd idd clk pd p2 gate_track vin vout ready

* channel q
let vin = v(inp_q) - v(inn_q)
let vout = v(outp_q) - v(outn_q)
wrdata q/wave.txt vdd idd clk pd p2 gate_track vin vout ready
.endc
.end
