.subckt hold_capacitors outp outn sp sn
xp1 outp sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xp2 outp sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xp3 outp sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xp4 outp sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xn1 outn sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xn2 outn sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xn3 outn sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xn4 outn sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends hold_capacitors
