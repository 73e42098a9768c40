* driver with the cascode body on its drain: not the nets drawn
.subckt driver g d vcas x dnw gnd
xm1 x g gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=24.75 as=29.10 pd=166.50 ps=199.40

xm2 d vcas x d sky130_fd_pr__nfet_01v8 l=0.15 w=360 nf=120 ad=59.40 as=63.75 pd=399.60 ps=432.50
xrdnw d dnw gnd sky130_fd_pr__res_high_po w=0.69 l=10
xcvcas vcas gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends driver
