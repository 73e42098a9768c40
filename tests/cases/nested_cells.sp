* cells
.subckt leaf d g s b
xm1 d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends leaf
.subckt pair p q vd gnd w=1
xl1 p q mid gnd leaf
xl2 mid q gnd 0
+ leaf
xr1 p q gnd sky130_fd_pr__res_high_po w=0.35 l=2
xp1 p q vd vd sky130_fd_pr__pfet_01v8 l=0.15 w=2
.ends pair
