.subckt hold_switch sp sn p2 vss
* both plates sit near 0.3 v in hold, so an nmos alone is enough
* w 8: ron about 3.1 kohm at ss_cold, where the gate at 1.1 v has little overdrive
* two 4 um fingers in their own diffusion, so that sp and sn each take one end column
* of each and see the same junctions
xm_left sp p2 sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_right sp p2 sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends hold_switch
