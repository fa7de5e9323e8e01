bottom_iq_ron: on-resistance of each bottom switch, gate at 1.8 vdd, vcm side at 0.3 V

.param vstep=1m

* boosted gate
vgate gate_source 0 pulse(0 {1.8*vdd} 1n 1n 1n 1 2)
rgate gate_source ge 100

* 1 mV across each switch
vcm_drive vcm_source 0 {vcm}
rvcm vcm_source vcm 100
voutp outp_source 0 {vcm+vstep}
routp outp_source outp 100
voutn outn_source 0 {vcm+vstep}
routn outn_source outn 100

xdut outp outn vcm ge 0 bottom_switches_iq

.control
set num_threads=1
* the drop is well under 1 mV, so the node voltages need far finer convergence than usual
option reltol=1e-7 vntol=1e-10 abstol=1e-15
save v(outp) v(outn) v(vcm) v(outp_source) v(outn_source)
tran 0.1n 40n

meas tran outp_end find v(outp) at=40n
meas tran outn_end find v(outn) at=40n
meas tran vcm_end find v(vcm) at=40n
meas tran outp_drive find v(outp_source) at=40n
meas tran outn_drive find v(outn_source) at=40n

let ron_p_ohm = (outp_end - vcm_end) * 100 / (outp_drive - outp_end)
let ron_n_ohm = (outn_end - vcm_end) * 100 / (outn_drive - outn_end)
print ron_p_ohm
print ron_n_ohm
.endc
.end
