* netlist as written by other tools: upper case, continuation lines, inline
* comments, and pieces of a net named NET__N as in an rc extraction;
* ge to outn adds up to 0.35 fF and ge to outp to 0.3 fF
.SUBCKT SAMPLER_CORE OUTP OUTN VCM
+ GE VSS
X0 OUTP GE VCM VSS sky130_fd_pr__nfet_g5v0d10v5
+ ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
C0 GE OUTN 1.5E-16 ; first piece
C1 ge__2 outn__3
+ 2e-16
C2 outp ge 3e-16 $ second piece
.ENDS SAMPLER_CORE
