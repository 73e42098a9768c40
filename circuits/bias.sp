* bias
.subckt bias iref vbd vbs vg2 vg3 vg4 vcas vdd vdrv gnd
* reference diode, 100 uA from the bench
xn0 iref iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2

* 1 mA into the pmos mirror
* Long devices hold the copies to a few percent across their drain voltages.
xn1 p iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.5 w=44 nf=22 ad=6.4 as=7.0 pd=29 ps=32
xp0 p p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=12 ad=8.7 as=10.2 pd=35 ps=41
xp1 vbs p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=12 ad=8.7 as=10.2 pd=35 ps=41
xp2 vbd p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=12 ad=8.7 as=10.2 pd=35 ps=41

* stack reference, 1/8.3 of a stack device: 8.4 mA, 14 uA/um near the gm3 null
xnr vbs vbs gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.4 as=11.6 pd=36 ps=40
xcvbs vbs gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* driver reference, 1/10 of the driver at its finger width
xnd vbd vbd gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=9 nf=3 ad=1.3 as=1.7 pd=4.8 ps=6.4
xcvbd vbd gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vg2-4 tree from vdd down to a replica of a stack device, so the taps carry Vgs
* 400 uA keeps every tap under 1.5 kilohm, so tap and gate settle within 12 ns.
xr4 vdd vg4 gnd sky130_fd_pr__res_high_po w=5.73 l=0.9
xr3 vg4 vg3 gnd sky130_fd_pr__res_high_po w=1.41 l=7.13
xr2 vg3 vg2 gnd sky130_fd_pr__res_high_po w=1.41 l=7.13
xr1 vg2 rep gnd sky130_fd_pr__res_high_po w=1.41 l=7.64
* replica at the stack's finger width, 17 uA/um against the stack's 14
xnrep rep rep gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=6 ad=3.5 as=4.6 pd=14 ps=18

* tap bypass to vdd and gnd in the tree's ratio, so a tap follows a supply edge
xcv4 vg4 vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcg4 vg4 gnd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcv3 vg3 vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcg3 vg3 gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcv2 vg2 vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcg2 vg2 gnd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* cascode gate tree from vdrv, 100 uA
xrc1 vdrv vcas gnd sky130_fd_pr__res_high_po w=0.69 l=1.6
xrc2 vcas gnd gnd sky130_fd_pr__res_high_po w=0.69 l=32
* most of the cascode gate bypass goes to vdrv, in the tree's ratio with the driver's own
xccv vcas vdrv sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends bias
