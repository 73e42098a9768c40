* driver
.subckt driver g d vcas gnd
* common source at gm/ID near 4.5 and 8 mA
xm1 x g gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=20 ad=9.0 as=9.9 pd=32 ps=35
cx x gnd 10f

* cascode in its own p-well over its own deep n-well
* The drain reaches vdrv plus the swing, so the body sits at the source.
xm2 d vcas x x sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=20 ad=9.0 as=9.9 pd=32 ps=35
xdpw x d sky130_fd_pr__model__parasitic__diode_pw2dn area=120e-12 perim=50e-6
xdps gnd d sky130_fd_pr__model__parasitic__diode_ps2dn area=200e-12 perim=60e-6
xcvcas vcas gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends driver
