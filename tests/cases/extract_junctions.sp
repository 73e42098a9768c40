* wells
.subckt wells n1 n2 n3 out gnd
xdpw1 gnd n1 junction_pw2dn area=10 perim=13
xdps1 gnd n1 junction_ps2dn area=20 perim=18
xdpw2 n1 n2 junction_pw2dn area=10 perim=13
xdps2 gnd n2 junction_ps2dn area=20 perim=18
xdpw3 n2 n3 junction_pw2dn area=10 perim=13
xdps3 gnd n3 junction_ps2dn area=20 perim=18
xdpw4 n3 out junction_pw2dn area=10 perim=13
xdps4 gnd out junction_ps2dn area=20 perim=18
.ends wells
