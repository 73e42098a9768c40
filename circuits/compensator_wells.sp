* compensator_wells
.subckt compensator_wells shift vdrv gnd
* junctions of the follower's wells, which Magic extracts as plain capacitors
* Areas in um2 (the kit scales by 1u), as printed by layout/compensator.py.
* p-well (the follower's body, on shift) to the deep n-well on vdrv: the ring's hole
xdpwf shift vdrv junction_pw2dn area=797.35 perim=117.10
* substrate to deep n-well and its n-well ring: the ring's outline
xdps gnd vdrv junction_ps2dn area=972.98 perim=128.54
.ends compensator_wells
