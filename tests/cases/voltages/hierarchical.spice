* the core keeps its booster as a subcircuit, whose devices would be missed
.subckt booster vdd vss drive out
X0 out drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends booster
.subckt sampler_core vdd vss inp inn vcm outp outn clk pd track_drive stopped
X0 track_drive clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtrack vdd vss track_drive gt booster
.ends sampler_core
