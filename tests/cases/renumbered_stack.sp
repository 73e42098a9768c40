* stack as an extraction writes it: one device a finger, numbered at random
.subckt stack in out vbs g2 g3 g4 n1 n2 n3 gnd
X0 n1 in gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 gnd in n1 gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 n2 g2 n1 n1 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 n1 g2 n2 n1 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 n3 g3 n2 n2 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 out g4 n3 n3 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 n3 g4 out n3 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 out g4 n3 n3 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X8 vbs in gnd sky130_fd_pr__res_high_po w=0.69 l=1
C0 n1 gnd 1.2f
C1 n2 n1 0.3f
.ends stack
