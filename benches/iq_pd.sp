iq_pd: supply current of the pair in power-down with clk running, stopped high and stopped low
.include cells/sampler_iq.spice
.include benches/fixture.spice
.include benches/fixture_iq.spice
.include build/flow/wake_control.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_i_source inn_i_source inp_q_source inn_q_source clk_source pd_source
+ inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q clk pd ready harness_iq_ready

* 24 cycles, then stopped high from 12.1 us to 20.1 us, then low
vclk clk_source clk_stop pulse(0 {vdd} 0.25u 1n 1n 249n 500n 24)
vstop clk_stop 0 pwl(0 0 12.1u 0 12.101u {vdd} 20.1u {vdd} 20.101u 0)
* asserted in track with clk running, after clk stops high, and after clk stops low
vpd pd_source 0 pwl(0 {vdd} 1.6u {vdd} 1.601u 0 3.3u 0 3.301u {vdd} 10.3u {vdd} 10.301u 0
+ 12.5u 0 12.501u {vdd} 19.5u {vdd} 19.501u 0 20.5u 0 20.501u {vdd})

* measurement windows, 5 us each from 2 us after pd rises
vcase case 0 pwl(0 0 5.3u 0 5.301u 1 10.3u 1 10.301u 0 14.5u 0 14.501u 2 19.5u 2 19.501u 0
+ 22.5u 0 22.501u 3 27.5u 3 27.501u 0)
rcase case 0 1meg

* channel q at the same levels; the supply current is one figure for the pair
vinp_i inp_i_source 0 0.4
vinn_i inn_i_source 0 0.2
vinp_q inp_q_source 0 0.4
vinn_q inn_q_source 0 0.2

.control
set num_threads=1
option reltol=1e-4
save v(vdd) i(vsupply) v(case) v(pd) v(xbench.xdut.xcore.p2) v(xbench.xdut.xcore.gt) v(xbench.xdut.xcore.ge) v(ready)
tran 0.5n 27.6u 0 5n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let idd = -i(vsupply)
let pd = v(pd)
let p2 = v(xbench.xdut.xcore.p2)
let gate_track = v(xbench.xdut.xcore.gt)
let gate_early = v(xbench.xdut.xcore.ge)
let ready = v(ready)
wrdata wave.txt vdd idd case pd p2 gate_track gate_early ready
.endc
.end
