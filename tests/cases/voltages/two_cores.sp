two cores in one deck
.subckt sampler_core vdd vss inp inn vcm outp outn clk pd track_drive stopped
X0 track_drive clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sampler_core
.subckt harness vdd vss clk
xdut vdd vss inp inn vcm outp outn clk pd track_drive stopped sampler_core
.ends harness
xbench vdd 0 clk harness
xspare vdd 0 inp inn vcm outp outn clk pd track_drive stopped sampler_core
