* driver_wells
.subckt driver_wells x dnw gnd
* junctions of the cascode's wells, which Magic extracts as plain capacitors
* Areas in um2 (the kit scales by 1u), as printed by layout/driver.py.
* p-well (the cascode's body, on x) to the deep n-well on dnw: the ring's hole
xdpw x dnw junction_pw2dn area=404.19 perim=83.94
* substrate to deep n-well and its n-well ring: the ring's outline
xdps gnd dnw junction_ps2dn area=532.40 perim=95.38
.ends driver_wells
