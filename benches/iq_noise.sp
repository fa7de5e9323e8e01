iq_noise: hold-phase noise from .noise plus kt/c, input-referred, on each channel of the pair
.include cells/sampler_iq.spice
.include benches/fixture.spice
.include benches/fixture_iq.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_i_source inn_i_source inp_q_source inn_q_source clk_source pd_source
+ inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q clk pd harness_iq

* clock starts low, so the operating point is the hold state
vclk clk_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vpd pd_source 0 0
* channel q at the same levels, so that the two totals can be compared
vinp_i inp_i_source 0 dc 0.4 ac 0.5
vinn_i inn_i_source 0 dc 0.2 ac -0.5
vinp_q inp_q_source 0 dc 0.4 ac 0.5
vinn_q inn_q_source 0 dc 0.2 ac -0.5

* one side's hold capacitance, measured on a separate instance of the same cell, drawn
* or schematic, so no device name inside it is needed: the current into outp, held at
* vcm, for 1 V ac on sn, with the other side's plates held at vcm
xch ch_outp ch_hold ch_hold ch_sn 0 hold_capacitors
vch_outp ch_outp 0 {vcm}
vch_hold ch_hold 0 {vcm}
vch_sn ch_sn 0 dc {vcm} ac 1

.control
set num_threads=1
shell mkdir -p i q

* hold-switch loop noise of each channel in turn
* from 100 khz, which leaves out the sub-hertz kt/c of the off switches that the sampled term already holds
* each noise run adds two plots, so the totals are in noise2 and noise4
noise v(outp_i,outn_i) vinp_i dec 20 100k 100g
setplot noise2
let total = onoise_total
echo "onoise_total $&total" > i/noise.txt
noise v(outp_q,outn_q) vinp_q dec 20 100k 100g
setplot noise4
let total = onoise_total
echo "onoise_total $&total" > q/noise.txt

* one side's hold capacitance at 1 mhz, where the mim units are pure capacitance
ac lin 1 1meg 1meg
let ch = mag(vch_outp#branch) / (2 * pi * real(frequency))
echo "ch $&ch" >> i/noise.txt
echo "ch $&ch" >> q/noise.txt

* gain from a short run
option reltol=1e-4
save v(vdd) i(vsupply) v(clk) v(xbench.xdut.p2)
+ v(inp_i) v(inn_i) v(outp_i) v(outn_i) v(inp_q) v(inn_q) v(outp_q) v(outn_q)
tran 0.5n 3.1u 0 2n
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let idd = -i(vsupply)
let clk = v(clk)
let p2 = v(xbench.xdut.p2)

* channel i
let vin = v(inp_i) - v(inn_i)
let vout = v(outp_i) - v(outn_i)
wrdata i/wave.txt vdd idd clk p2 vin vout

* channel q
let vin = v(inp_q) - v(inn_q)
let vout = v(outp_q) - v(outn_q)
wrdata q/wave.txt vdd idd clk p2 vin vout
.endc
.end
