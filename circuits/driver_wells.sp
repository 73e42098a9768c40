* driver_wells
.subckt driver_wells x dnw gnd
* junctions of the cascode's wells, which Magic extracts as plain capacitors
* Areas in um2 (the kit scales by 1u), as the schematic estimates them until the driver is drawn.
* p-well (the cascode's body, on x) to deep n-well
xdpw x dnw junction_pw2dn area=650 perim=104
* substrate to deep n-well and its n-well ring
xdps gnd dnw junction_ps2dn area=1500 perim=158
.ends driver_wells
