* x2 gives a parameter among its nodes
.subckt sampler_core vdd vss inp inn vcm outp outn clk pd track_drive stopped
X0 xclock_mid clk vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=3.3
X1 xclock_mid clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.2
X2 track_drive xclock_mid w=0.42 vss vss sky130_fd_pr__nfet_01v8 l=0.15
.ends sampler_core
