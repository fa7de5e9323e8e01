* ge to outp is 0.5 fF, from one capacitor in each node order; gt to outn is
* 0.4 fF, so reading only one order names the wrong pair
.subckt bottom_switches outp outn vcm ge vss
X0 outp ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
Cw0 ge outp 1e-15
Cw1 xbottom_only outp 1e-15
.ends bottom_switches

.subckt sampler_core vdd vss inp inn vcm outp outn clk pd track_drive
X0 track_plate_b clk vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 early_plate_b early_drive vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 xclock_a1 track_drive p2 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 outp ge vcm vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X4 inp gt sp vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
Cw0 ge outp 3e-16
Cw1 outp ge 2e-16
Cw2 gt outn 4e-16
Cw3 ge vcm 5e-15
Cw4 ge p2 4e-15
Cw5 outp outn 6e-15
Cw6 xclock_a1 outp 9e-15
Cw7 track_drive vss 2e-15
.ends sampler_core
