* driver stress block as an extraction writes it
.subckt driver g d vcas x dnw gnd
Xm1_0 x g gnd gnd sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=25
Xm1_1 x g gnd gnd sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=25
Xm2 d vcas x x sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=120
Xc0 vcas gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
C0 x gnd 30f
.ends driver
.subckt driver_wells x dnw gnd
Xdpw x dnw sky130_fd_pr__diode_pw2dn area=650e-12 pj=104e-6
.ends driver_wells
.subckt compensator in vbs vdrv shift gnd
Xmc a_3_7# in a_3_7# gnd sky130_fd_pr__nfet_01v8 w=950 l=0.5 nf=190
Xf vdrv vbs shift shift sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=200
Xctap a_3_7# gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends compensator
.subckt copy a b gnd
Xn a b gnd gnd sky130_fd_pr__nfet_01v8 w=12 l=0.15
.ends copy
vvdrv vdrv 0 1.8
xdriver g d vcas x dnw 0 driver
xdriver_wells x dnw 0 driver_wells
xdriverx vbd vbd 0 copy
xcompensator in vbs vdrv shift 0 compensator
.end
