capacitance: load on each output of the hold capacitors, one side driven at a time
* a side is all that its output drives while every other net is held: the four mim
* units of that output and the extracted wiring of its net to the other nets and the substrate

* outp driven, sn held
vdrive_p drive_p 0 dc {vcm} ac 1
rdrive_p drive_p outp_p 100
vhold_p hold_p 0 {vcm}
rhold_outn_p hold_p outn_p 100
rhold_sp_p hold_p sp_p 100
rhold_sn_p hold_p sn_p 100
xside_p outp_p outn_p sp_p sn_p 0 hold_capacitors

* outn driven, sp held
vdrive_n drive_n 0 dc {vcm} ac 1
rdrive_n drive_n outn_n 100
vhold_n hold_n 0 {vcm}
rhold_outp_n hold_n outp_n 100
rhold_sp_n hold_n sp_n 100
rhold_sn_n hold_n sn_n 100
xside_n outp_n outn_n sp_n sn_n 0 hold_capacitors

.control
set num_threads=1
save vdrive_p#branch vdrive_n#branch outp_p outn_n
ac lin 1 1meg 1meg

* the node voltage, not the source, sets the current, so the 100 ohm drops out
let omega = 2 * pi * real(frequency)
let side_p_pf = 1e12 * mag(vdrive_p#branch) / (omega * mag(v(outp_p)))
let side_n_pf = 1e12 * mag(vdrive_n#branch) / (omega * mag(v(outn_n)))
let mismatch_pct = 100 * abs(side_p_pf - side_n_pf) / ((side_p_pf + side_n_pf) / 2)
print side_p_pf side_n_pf mismatch_pct
.endc
.end
