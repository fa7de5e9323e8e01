* ge to outp adds up to 0.6 fF: 0.1 + 0.1 + 0.2 + 0.15 + 0.05
.subckt sampler_core outp outn vcm ge vss
X0 outp ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
C0 ge outp 1e-16
C1 outp ge 0.1f
C2 ge outp 0.2F
C3 outp ge 0.00015p
C4 ge outp 50a
C5 ge outn 0.3f $ **FLOATING
.ends
