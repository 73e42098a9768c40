* the same fingers with the two p-wells cut from their nets: the cascode top t, which no label
* names, carries Magic's own name a_631_9100#; the reference xnr on the substrate keeps gnd
.subckt bias vbs vg2 vdrv nr gnd
X0 a_631_9100# vg2 nr pwell1 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 nr vg2 a_631_9100# pwell1 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 vdrv a_631_9100# vbs pwell2 sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 vbs a_631_9100# vdrv pwell2 sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 nr vbs gnd gnd sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
.ends bias
