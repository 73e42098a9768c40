* wells
.subckt wells n1 n2 n3 out gnd
* junctions of the stack's wells, at the areas and perimeters that layout/stack.py prints
* p-well to deep n-well: the ring's hole, 529.6 um2 and 92.9 um
* substrate to deep n-well and n-well ring: the ring's outline, 670.7 um2 and 104.3 um
xdpw1 gnd n1 junction_pw2dn area=529.6 perim=92.9
xdps1 gnd n1 junction_ps2dn area=670.7 perim=104.3

xdpw2 n1 n2 junction_pw2dn area=529.6 perim=92.9
xdps2 gnd n2 junction_ps2dn area=670.7 perim=104.3

xdpw3 n2 n3 junction_pw2dn area=529.6 perim=92.9
xdps3 gnd n3 junction_ps2dn area=670.7 perim=104.3

xdpw4 n3 out junction_pw2dn area=529.6 perim=92.9
xdps4 gnd out junction_ps2dn area=670.7 perim=104.3
.ends wells
