* the same stack with its p-wells cut from their nets, as Magic's ext2spice writes it
.subckt stack in n1 n2 n3 out vg2 vg3 vg4 gnd
X0 n1 in gnd pwell1 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 n1 a_10_20# n2 pwell2 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 n3 a_30_20# n2 pwell3 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 out a_50_20# n3 pwell4 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X4 vg2 a_10_20# gnd sky130_fd_pr__res_high_po_0p69 l=1
C0 gnd n1 5.4f
C1 gnd n2 2.9f
C2 gnd n3 2.9f
C3 gnd out 3f
C4 pwell1 n1 1.2f
C5 pwell2 n2 1.2f
C6 pwell3 n3 1.2f
C7 pwell4 out 1.2f
C8 n1 n2 2f
C9 n2 n3 2f
C10 n3 out 2f
C11 in n1 1f
C12 a_10_20# n1 1f
C13 a_10_20# gnd 2f $ **FLOATING
.ends stack
