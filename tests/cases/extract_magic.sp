* stack of four one-finger devices, Magic's extraction as signoff writes it (values in F)
.subckt stack in n1 n2 n3 out vg2 vg3 vg4 gnd
X0 n1 in gnd gnd sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 n1 g2 n2 n1 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 n3 g3 n2 n2 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 out g4 n3 n3 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X4 vg2 g2 gnd sky130_fd_pr__res_high_po_0p69 l=1
Cw0 gnd n1 5.8e-15
Cw1 gnd n2 2.1e-15
Cw2 gnd n3 2.1e-15
Cw3 gnd out 3e-15
Cw4 n1 n2 3.2e-15
Cw5 n2 n3 3.2e-15
Cw6 n3 out 3.2e-15
Cw7 in n1 1e-15
Cw8 g2 n1 1e-15
Cw9 g2 gnd 2e-15
.ends stack
