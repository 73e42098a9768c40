* an nmos mirror row with a dummy finger at each end (drain, gate and source on gnd) beside a
* MOS capacitor (drain and source on tap, gate on in), fingers as Magic's ext2spice writes them;
* Magic books the row's shared source on a dummy
.subckt fingers iref p in tap gnd
X0 gnd gnd gnd gnd sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=3.1 ps=20.5 w=2 l=0.5
X1 iref iref gnd gnd sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.5
X2 gnd iref p gnd sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.5
X3 p iref gnd gnd sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.5
X4 gnd gnd gnd gnd sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0 ps=0 w=2 l=0.5
X5 tap in tap gnd sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.5
X6 tap in tap gnd sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.5
.ends fingers
