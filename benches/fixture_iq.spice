* the quadrature pair with its system around it, every pin driven through
* 100 ohm and each output loaded by the sar dac's stand-in; the dac stand-in
* and the vcm source are those of the single macro's fixture, which the deck
* includes first
* without the wake-up logic, as the single core's harness
.subckt harness_iq vdd vss inp_i_source inn_i_source inp_q_source inn_q_source clk_source pd_source
+ inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q clk pd
xdut vdd vss inp_i inn_i inp_q inn_q vcm outp_i outn_i outp_q outn_q clk pd track_drive stopped
+ sampler_iq_core
xdacp_i outp_i vss dac_standin
xdacn_i outn_i vss dac_standin
xdacp_q outp_q vss dac_standin
xdacn_q outn_q vss dac_standin
xvcm vcm vss vcm_source
rinp_i inp_i_source inp_i 100
rinn_i inn_i_source inn_i 100
rinp_q inp_q_source inp_q 100
rinn_q inn_q_source inn_q 100
rclk clk_source clk 100
rpd pd_source pd 100
.ends harness_iq

* the same with the wake-up logic, ready loaded by the sar logic's input
.subckt harness_iq_ready vdd vss inp_i_source inn_i_source inp_q_source inn_q_source clk_source
+ pd_source inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q clk pd ready
xdut vdd vss inp_i inn_i inp_q inn_q vcm outp_i outn_i outp_q outn_q clk pd ready sampler_iq
xdacp_i outp_i vss dac_standin
xdacn_i outn_i vss dac_standin
xdacp_q outp_q vss dac_standin
xdacn_q outn_q vss dac_standin
xvcm vcm vss vcm_source
rinp_i inp_i_source inp_i 100
rinn_i inn_i_source inn_i 100
rinp_q inp_q_source inp_q 100
rinn_q inn_q_source inn_q 100
rclk clk_source clk 100
rpd pd_source pd 100
cready ready vss 20f
.ends harness_iq_ready
