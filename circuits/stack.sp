* stack
.subckt stack in out vbs vg2 vg3 vg4 gnd
* four equal devices, 600 um each: 50 uA/um at 30 mA keeps Vgs near 0.92 V
* so that vg4 stays below vdd, and the knee near 0.25 V at twice that current
* body to source in its own p-well, deep n-well to drain
xm1 n1 in gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=150 ad=87 as=88 pd=44 ps=46
xdpw1 gnd n1 sky130_fd_pr__model__parasitic__diode_pw2dn area=1320 perim=244
xdps1 gnd n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=2600 perim=300

xm2 n2 g2 n1 n1 sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=150 ad=87 as=88 pd=44 ps=46
xdpw2 n1 n2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1320 perim=244
xdps2 gnd n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=2600 perim=300

xm3 n3 g3 n2 n2 sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=150 ad=87 as=88 pd=44 ps=46
xdpw3 n2 n3 sky130_fd_pr__model__parasitic__diode_pw2dn area=1320 perim=244
xdps3 gnd n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=2600 perim=300

xm4 out g4 n3 n3 sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=150 ad=87 as=88 pd=44 ps=46
xdpw4 n3 out sky130_fd_pr__model__parasitic__diode_pw2dn area=1320 perim=244
xdps4 gnd out sky130_fd_pr__model__parasitic__diode_ps2dn area=2600 perim=300

* gate feeds, large enough to leave C2..C4 the termination
xrg1 vbs in gnd sky130_fd_pr__res_high_po w=0.35 l=20
xrg2 vg2 g2 gnd sky130_fd_pr__res_high_po w=0.35 l=20
xrg3 vg3 g3 gnd sky130_fd_pr__res_high_po w=0.35 l=20
xrg4 vg4 g4 gnd sky130_fd_pr__res_high_po w=0.35 l=20

* gate capacitors for equal in-phase swings, smallest at the top
xc2 g2 gnd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xc3 g3 gnd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc4 g4 gnd sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* estimated wire loads
cw1 n1 gnd 20f
cw2 n2 gnd 20f
cw3 n3 gnd 20f
cwo out gnd 50f
.ends stack
