.subckt input_switches inp inn sp sn gt vss
* w 50: ron about 95 ohm at 0.3 v (ss_cold, gt 1.95 v), ron ch under 0.5 ns
* each switch is split into two halves of five 5 um fingers to fit the a b b a row,
* with the inp halves at the ends and the inn halves in the middle
xmp_left inp gt sp vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmn_left inn gt sn vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmn_right inn gt sn vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmp_right inp gt sp vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
.ends input_switches
