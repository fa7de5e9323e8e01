.subckt bottom_switches outp outn vcm ge vss
* w 10: ron about 460 ohm at ss_cold, small gate load on the early booster
* each switch is split into two 5 um fingers in their own diffusion for the a b b a row,
* with the outp halves at the ends and the outn halves in the middle
xmp_left outp ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_left outn ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_right outn ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_right outp ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bottom_switches
