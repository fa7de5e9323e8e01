* the core instantiates a subcircuit of the file, so its coupling is hidden
.subckt bottom_switches outp outn vcm ge vss
Cw0 ge outp 8.5e-16
.ends bottom_switches

.subckt sampler_core outp outn vcm ge vss
xbottom outp outn vcm ge vss bottom_switches
Cw0 ge outn 1e-17
.ends sampler_core
