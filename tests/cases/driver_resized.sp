* driver resized: 2.5 um fingers, a 5 um feed resistor and a 24 x 25 um bypass, drawn from these sizes
.subckt driver g d vcas x dnw gnd
xm1 x g gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=40 ad=1 as=1 pd=1 ps=1

xm2 d vcas x x sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=120 ad=1 as=1 pd=1 ps=1
xrdnw d dnw gnd sky130_fd_pr__res_high_po w=0.69 l=5
xcvcas vcas gnd sky130_fd_pr__cap_mim_m3_1 w=24 l=25
.ends driver
