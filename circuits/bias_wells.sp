* bias_wells
.subckt bias_wells nr vbs vdrv gnd
* junctions of the replica's and the follower's wells, which Magic extracts as plain capacitors
* Areas in um2 (the kit scales by 1u), as printed by layout/bias.py. Each device has its own
* deep n-well and n-well ring, both on vdrv.
* p-well of the cascode replica xnc (its body, on nr) to its deep n-well: the ring's hole
xdpwc nr vdrv junction_pw2dn area=99.14 perim=40.58
* substrate to that deep n-well and its ring: the ring's outline
xdpsc gnd vdrv junction_ps2dn area=165.35 perim=52.02
* p-well of the follower xnf (its body, on vbs) to its deep n-well: the ring's hole
xdpwf vbs vdrv junction_pw2dn area=410.05 perim=83.08
* substrate to that deep n-well and its ring: the ring's outline
xdpsf gnd vdrv junction_ps2dn area=537.03 perim=94.52
.ends bias_wells
