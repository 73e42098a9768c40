* fingers of the bias's replica xnc, follower xnf and reference xnr as Magic's extraction of
* the drawn bias writes them, every net by its schematic name
.subckt bias vbs vg2 vdrv nr gnd
X0 t vg2 nr nr sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 nr vg2 t nr sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 vdrv t vbs vbs sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 vbs t vdrv vbs sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 nr vbs gnd gnd sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
.ends bias
