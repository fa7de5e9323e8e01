.subckt hold_switch sp sn p2 vss
* both plates sit near 0.3 v in hold, so an nmos alone is enough
xm sp p2 sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends hold_switch
