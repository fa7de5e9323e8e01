.subckt booster vdd vss drive plate_b out vb

* gate driver
* l 0.25 on the pmos because the 0.15 bin leaks about 0.1 uA per 20 um at ff_hot
xinva_p gate drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xinva_n gate drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
* m2 sized so out tracks vb once the plate rises
xm2 out gate vb vb sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* m3 turns the switches off within 6 ns at ss_cold
xm3 out gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* charge switch
* w 40 restores vb in 45 ns at ss_cold, and a wider gate only loads out
xm1 vdd out vb vb sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* boost capacitor
* three units (about 5.5 pF) hold the boost ratio near 1.9 at ff_hot, two gave 1.85
xcb1 vb plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 vb plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb3 vb plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* plate driver
* the nmos drops the plate well inside the 3 ns before drive falls, and l 0.25 keeps the pmos leakage low in power-down
xinvb_p plate plate_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinvb_n plate plate_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24
.ends booster
