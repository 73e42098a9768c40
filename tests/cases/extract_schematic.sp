* stack
.subckt stack in n1 n2 n3 out vbs vg2 vg3 vg4 gnd
xm1 n1 in gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
xm2 n2 g2 n1 n1 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
xm3 n3 g3 n2 n2 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
xm4 out g4 n3 n3 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
.ends stack
