* the worst pair is ge to outp at 0.6 fF, from two capacitors of 0.3 fF,
* above the largest single capacitor of 0.45 fF from gt to outn
.subckt sampler_core outp outn vcm inp vss
X0 outp ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X1 inp gt sp vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X2 sp p2 sn vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=8 l=0.15
Cw0 outp ge 3e-16
Cw1 gt outn 4.5e-16
Cw2 ge outp 3e-16
Cw3 gt outp 1e-16
.ends sampler_core
