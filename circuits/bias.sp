* bias
.subckt bias iref vbd vbs vg2 vg3 vg4 vcas vdd vdrv gnd
* reference diode, 100 uA from the bench
xn0 iref iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.6 as=1.2 pd=2.6 ps=5.2
* 1 mA into the pmos mirror
xn1 p iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=20 ad=3 as=3.3 pd=26 ps=29
xp0 p p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=8 ad=3.5 as=4.6 pd=12 ps=16
xp1 vbs p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=8 ad=3.5 as=4.6 pd=12 ps=16
xp2 vbd p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=8 ad=3.5 as=4.6 pd=12 ps=16

* stack reference at 1/30 of a stack device: 30 mA in the stack
xnr vbs vbs gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=10 ad=2.9 as=3.5 pd=10 ps=12
* driver reference at the driver's own density: 1/10 of its width
xnd vbd vbd gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.9 as=1.7 pd=3.6 ps=7.2
xcvbs vbs gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbd vbd gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vg2-4 tree from vdd down to a replica of a stack device, so the taps carry Vgs
xr4 vdd vg4 gnd sky130_fd_pr__res_high_po w=0.35 l=3.4
xr3 vg4 vg3 gnd sky130_fd_pr__res_high_po w=0.35 l=17.5
xr2 vg3 vg2 gnd sky130_fd_pr__res_high_po w=0.35 l=17.8
xr1 vg2 rep gnd sky130_fd_pr__res_high_po w=0.35 l=17.5
xnrep rep rep gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 nf=1 ad=0.23 as=0.23 pd=2.2 ps=2.2

* tap bypass to vdd and gnd in the tree's ratio, so a tap follows a supply edge
xcv4 vg4 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg4 vg4 gnd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcv3 vg3 vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcg3 vg3 gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcv2 vg2 vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcg2 vg2 gnd sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* cascode gate tree from vdrv
xrc1 vdrv vcas gnd sky130_fd_pr__res_high_po w=0.35 l=4.8
xrc2 vcas gnd gnd sky130_fd_pr__res_high_po w=0.35 l=43
xccv vcas vdrv sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccg vcas gnd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends bias
