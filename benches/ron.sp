ron: on-resistance of each input switch, gate at 1.8 vdd, source side at 0.5 V

.param vsource=0.5 vstep=1m

* boosted gate
vgate gate_source 0 pulse(0 {1.8*vdd} 1n 1n 1n 1 2)
rgate gate_source gt 100

* 1 mV across each switch, held side at the top of the input range
vinp inp_source 0 {vsource+vstep}
rinp inp_source inp 100
vsp sp_source 0 {vsource}
rsp sp_source sp 100
vinn inn_source 0 {vsource+vstep}
rinn inn_source inn 100
vsn sn_source 0 {vsource}
rsn sn_source sn 100

xdut inp inn sp sn gt 0 input_switches

.control
set num_threads=1
* the switch drops well under 1 mV, so the node voltages need far finer convergence than usual
option reltol=1e-7 vntol=1e-10 abstol=1e-15
save v(inp) v(sp) v(inn) v(sn) v(inp_source) v(inn_source)
tran 0.1n 40n

meas tran inp_end find v(inp) at=40n
meas tran sp_end find v(sp) at=40n
meas tran inp_drive find v(inp_source) at=40n
meas tran inn_end find v(inn) at=40n
meas tran sn_end find v(sn) at=40n
meas tran inn_drive find v(inn_source) at=40n

let ron_p_ohm = (inp_end - sp_end) * 100 / (inp_drive - inp_end)
let ron_n_ohm = (inn_end - sn_end) * 100 / (inn_drive - inn_end)
print ron_p_ohm
print ron_n_ohm
.endc
.end
