* bias_wells
.subckt bias_wells nr vbs vdrv gnd
* junctions of the replica's and the follower's wells, which Magic extracts as plain capacitors
* The areas are the schematic's estimates (the kit scales by 1u) until layout/bias.py prints
* the drawn ones.
* replica and follower in their own p-wells, one deep n-well to vdrv (areas in um2)
* p-well of the cascode replica xnc (its body, on nr) to the deep n-well
xdpwc nr vdrv junction_pw2dn area=160 perim=60
* p-well of the follower xnf (its body, on vbs) to the deep n-well
xdpwf vbs vdrv junction_pw2dn area=1000 perim=200
* substrate to the deep n-well
xdps gnd vdrv junction_ps2dn area=1600 perim=220
.ends bias_wells
