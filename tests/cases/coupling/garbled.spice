* the value of Cw1 is cut short
.subckt sampler_core outp outn vcm ge vss
X0 outp ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
Cw0 ge outp 3e-16
Cw1 ge outn 2.5e-
.ends sampler_core
