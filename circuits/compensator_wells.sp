* compensator_wells
.subckt compensator_wells shift vdrv gnd
* junctions of the follower's wells, which Magic extracts as plain capacitors
* Areas in um2 (the kit scales by 1u), as the schematic estimates them until the compensator is drawn.
* p-well (the follower's body, on shift) to the deep n-well on vdrv
xdpwf shift vdrv junction_pw2dn area=2100 perim=185
* substrate to deep n-well and its n-well ring
xdps gnd vdrv junction_ps2dn area=3500 perim=240
.ends compensator_wells
