.subckt bottom_switches outp outn vcm ge vss
* w 10: ron near 500 ohm at ss_cold, small gate load on the early booster
xmp outp ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=5.8 pd=10.6 ps=21.2
xmn outn ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=5.8 pd=10.6 ps=21.2
.ends bottom_switches
