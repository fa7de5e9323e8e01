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

.control
set num_threads=1
* hold-switch loop noise
* from 100 khz, which leaves out the sub-hertz kt/c of the off switches that the sampled term already holds
noise v(outp,outn) vinp dec 20 100k 100g
setplot noise2
let total = onoise_total
echo "onoise_total $&total" > noise.txt

* one side's hold capacitance, from the netlist
let ch = @c.xbench.xdut.xcap.xp1.c1[capacitance] + @c.xbench.xdut.xcap.xp2.c1[capacitance] + @c.xbench.xdut.xcap.xp3.c1[capacitance] + @c.xbench.xdut.xcap.xp4.c1[capacitance]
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
