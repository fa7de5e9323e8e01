.subckt dac_standin out vss
* 2 pf, the sar dac's sampling capacitance
x1 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
x2 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends dac_standin

.subckt vcm_source vcm vss
vreference reference vss {vcm}
rreference reference vcm 100
x1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
x2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
x3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
x4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
.ends vcm_source

* macro with its system around it, every pin driven through 100 ohm
* without the wake-up logic, whose clock input and wire would add about 7 ff
* to track_drive
.subckt harness vdd vss inp_source inn_source clk_source pd_source inp inn outp outn clk pd
xdut vdd vss inp inn vcm outp outn clk pd track_drive stopped sampler_core
xdacp outp vss dac_standin
xdacn outn vss dac_standin
xvcm vcm vss vcm_source
rinp inp_source inp 100
rinn inn_source inn 100
rclk clk_source clk 100
rpd pd_source pd 100
.ends harness

* the same with the wake-up logic, ready loaded by the sar logic's input
.subckt harness_ready vdd vss inp_source inn_source clk_source pd_source inp inn outp outn clk pd ready
xdut vdd vss inp inn vcm outp outn clk pd ready sampler
xdacp outp vss dac_standin
xdacn outn vss dac_standin
xvcm vcm vss vcm_source
rinp inp_source inp 100
rinn inn_source inn 100
rclk clk_source clk 100
rpd pd_source pd 100
cready ready vss 20f
.ends harness_ready
