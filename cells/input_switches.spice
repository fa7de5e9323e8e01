.subckt input_switches inp inn sp sn gt vss
* w 50: ron about 95 ohm at 0.3 v (ss_cold, gt 1.95 v), ron ch under 0.5 ns
xmp inp gt sp vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=8.7 as=11.6 pd=38 ps=47
xmn inn gt sn vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=8.7 as=11.6 pd=38 ps=47
.ends input_switches
