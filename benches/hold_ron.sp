hold_ron: on-resistance of the hold switch, gate at vdd, sn side at 0.3 V

.param vstep=1m

* hold phase
vgate gate_source 0 pulse(0 {vdd} 1n 1n 1n 1 2)
rgate gate_source p2 100

* 1 mV across the switch
vsp sp_source 0 {vcm+vstep}
rsp sp_source sp 100
vsn sn_source 0 {vcm}
rsn sn_source sn 100

xdut sp sn p2 0 hold_switch

.control
set num_threads=1
* the drop is well under 1 mV, so the node voltages need far finer convergence than usual
option reltol=1e-7 vntol=1e-10 abstol=1e-15
save v(sp) v(sn) v(sp_source)
tran 0.1n 40n

meas tran sp_end find v(sp) at=40n
meas tran sn_end find v(sn) at=40n
meas tran sp_drive find v(sp_source) at=40n

let ron_ohm = (sp_end - sn_end) * 100 / (sp_drive - sp_end)
print ron_ohm
.endc
.end
