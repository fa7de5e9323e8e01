.subckt hold_capacitors outp outn sp sn vss
* 4 pf a side keeps the sampled kt/c noise under the noise row with a 2 pf dac
xp1 outp sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xp2 outp sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xp3 outp sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xp4 outp sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xn1 outn sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xn2 outn sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xn3 outn sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xn4 outn sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* dummy rows, both plates on vss
xd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends hold_capacitors
