* every flavour that the bench must read, the passives it must pass over,
* and the forms of an extracted netlist
.subckt sampler_core vdd vss inp inn vcm outp outn clk pd track_drive stopped
X0 xclock_mid clk vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=3.3
X1 xclock_mid clk vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.2
X2 track_drive xclock_mid vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X3 xtrack_gate track_drive vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X4 gt xtrack_gate vb_track vb_track sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 vdd gt vb_track vb_track sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X6 sp gt inp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.72 pd=5.29 as=0.72 ps=5.29 w=5 l=0.5
X7 vb_track xtrack_plate sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
C0 gt vss 1.2f
C1 xtrack_gate outp 0.1f $ wiring comment
.ends sampler_core
