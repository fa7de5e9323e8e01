.subckt cg_inv vdd vss a y
* minimum nfet, each gate drives a few femtofarads
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfets are 0.2 long throughout: at 0.15 they leak about 8 na/um at ff_hot
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt cg_nand2 vdd vss a b y
* stacked nfets twice the inverter's width
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt cg_nand3 vdd vss a b c y
* stacked nfets three times the inverter's width
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* input a has the pfet next to vdd
.subckt cg_nor2 vdd vss a b y
* stacked pfets twice the inverter's width
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* each edge sees one slow pull-down through a long nfet, because the long
* pfet varies about tenfold over the corners and the long nfet only twofold
.subckt cg_delay vdd vss in out
* l 3.3 gives about 4.2 ns at tt, 2.9 ns at ff_hot and 7.2 ns at ss_cold into one inverter
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 slow mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 slow mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy gate, so slow carries the same load as mid
xc vss slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1 vdd vss slow slow_b cg_inv
xb2 vdd vss slow_b out cg_inv
.ends

.subckt cg_delay_short vdd vss in out
* l 1.4 keeps m3 off for more than 1 ns after the plate is down at ff_hot
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 slow mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 slow mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc vss slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1 vdd vss slow slow_b cg_inv
xb2 vdd vss slow_b out cg_inv
.ends

.subckt cg_delay_long vdd vss in out
* l 4.3 puts the rise of p2 8 ns behind the fall of gt at ss_cold
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 slow mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 slow mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc vss slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1 vdd vss slow slow_b cg_inv
xb2 vdd vss slow_b out cg_inv
.ends

* the clk pfet sets the fall of the early plate, which is the sampling instant
.subckt cg_nand3_plate vdd vss clk b c y
xna y clk mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* six 2 um pfets on clk raise early_plate_b into the plate inverter within 1 ns at ss_cold
xpa1 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa5 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa6 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* four times the inverter, for the early booster's gate driver
.subckt cg_inv4 vdd vss a y
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt clock_generator vdd vss clk pd track_drive track_plate_b early_drive early_plate_b p2 stopped

* input gate and release latch
* the latch sets only once track_drive has unwound, so that the wake-up count,
* held reset while the latch is, never sees the fall that a short pd forces
xin vdd vss pd clk hold_request cg_nor2
xsetg vdd vss hold_request track_idle set_b cg_nand2
xseti vdd vss set_b set cg_inv
xset vdd vss set run run_b cg_nor2
xreset vdd vss pd run_b run cg_nor2
xstop vdd vss run stopped cg_inv

* track request from clk itself, locked out until p2 has been low for one delay
xp2d vdd vss p2 p2_delayed cg_delay
xp2busy vdd vss p2 p2_delayed p2_idle cg_nor2
xa vdd vss clk run p2_idle a_b cg_nand3
xab vdd vss a_b a cg_inv

* delayed copies
xd1 vdd vss a a1 cg_delay
xd2 vdd vss a1 a2 cg_delay
xd3 vdd vss a2 a3 cg_delay

* early booster phases
* clk drops the plate with one gate, and m3 turns on one short delay after it
xepb vdd vss clk run a1 early_plate_b cg_nand3_plate
xes vdd vss a a_short cg_delay_short
xesi vdd vss a a_short early_stop cg_nor2
xedo vdd vss early_stop early_drive cg_inv4

* track booster phases
xed vdd vss a a1 early_idle cg_nor2
xtd vdd vss a2 a3 late_idle cg_nor2
xtdo vdd vss early_idle late_idle track_drive cg_nand2
xtpb vdd vss a2 track_plate_b cg_inv

* hold switch, held off until the track booster output has settled low
xtdd vdd vss track_drive track_delayed cg_delay_long
xtdbusy vdd vss track_drive track_delayed track_idle cg_nor2
xp2b vdd vss run hold_request track_idle p2_b cg_nand3
xp2o vdd vss p2_b p2 cg_inv

.ends
