noise: hold-phase noise from .noise plus kt/c, input-referred
.include cells/sampler.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
xbench vdd 0 inp_source inn_source clk_source pd_source inp inn outp outn clk pd harness

* clock starts low, so the operating point is the hold state
vclk clk_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vpd pd_source 0 0
vinp inp_source 0 dc 0.4 ac 0.5
vinn inn_source 0 dc 0.2 ac -0.5

* one side's hold capacitance, measured on a separate instance of the same cell, drawn
* or schematic, so no device name inside it is needed: the current into outp, held at
* vcm, for 1 V ac on sn, with the other side's plates held at vcm
xch ch_outp ch_hold ch_hold ch_sn 0 hold_capacitors
vch_outp ch_outp 0 {vcm}
vch_hold ch_hold 0 {vcm}
vch_sn ch_sn 0 dc {vcm} ac 1

.control
set num_threads=1
* hold-switch loop noise
* from 100 khz, which leaves out the sub-hertz kt/c of the off switches that the sampled term already holds
noise v(outp,outn) vinp dec 20 100k 100g
setplot noise2
let total = onoise_total
echo "onoise_total $&total" > noise.txt

* one side's hold capacitance at 1 mhz, where the mim units are pure capacitance
ac lin 1 1meg 1meg
let ch = mag(vch_outp#branch) / (2 * pi * real(frequency))
echo "ch $&ch" >> noise.txt

* gain from a short run
option reltol=1e-4
save v(vdd) i(vsupply) v(clk) v(xbench.xdut.p2) v(inp) v(inn) v(outp) v(outn)
tran 0.5n 3.1u 0 2n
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
