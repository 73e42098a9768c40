* bias with xr4's body on vdd: a resistor body off the substrate
.subckt bias iref vbd vbs vg2 vg3 vg4 vcas vdd vdrv nr gnd
xn0 iref iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
xn1 p iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.5 w=44 nf=22 ad=6.4 as=7.0 pd=29 ps=32
xp0 p p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.5 w=480 nf=96 ad=70 as=75 pd=280 ps=300
xp1 t p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.5 w=480 nf=96 ad=70 as=75 pd=280 ps=300
xp2 vbd p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.5 w=820 nf=164 ad=119 as=128 pd=479 ps=512
xnr nr vbs gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.4 as=11.6 pd=36 ps=40
xcvbs vbs gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xnc t vg2 nr nr sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.4 as=11.6 pd=36 ps=40
xnf vdrv t vbs vbs sky130_fd_pr__nfet_01v8_lvt l=0.15 w=480 nf=96 ad=70 as=75 pd=280 ps=300
xns vbs iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=10 ad=2.9 as=3.5 pd=14 ps=16
xcc t vbs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrtv t vbs gnd sky130_fd_pr__res_high_po w=0.69 l=100
xnd vbd vbd gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=1.7 as=2.2 pd=6.4 ps=8.5
xcvbd vbd gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xr4 vdd vg4 vdd sky130_fd_pr__res_high_po w=11.46 l=0.9
xr3 vg4 vg3 gnd sky130_fd_pr__res_high_po w=2.82 l=5.67
xr2 vg3 vg2 gnd sky130_fd_pr__res_high_po w=2.82 l=6.83
xr1 vg2 rep gnd sky130_fd_pr__res_high_po w=2.82 l=9.4
xnrep rep rep gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=12 ad=7.0 as=8.1 pd=28 ps=32
xcv4 vg4 vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcg4 vg4 gnd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcv3 vg3 vdd sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcg3 vg3 gnd sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcv2 vg2 vdd sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
xcg2 vg2 gnd sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
xrc1 vdrv vcas gnd sky130_fd_pr__res_high_po w=0.69 l=10
.ends bias
