* wells of two ringed devices, as in bias_wells.sp: both deep n-wells on vdrv, each device's
* substrate junction told from the other's by its outline's area
.subckt two_rings nr vbs vdrv gnd
xdpwc nr vdrv junction_pw2dn area=30 perim=22
xdpsc gnd vdrv junction_ps2dn area=50 perim=28
xdpwf vbs vdrv junction_pw2dn area=120 perim=44
xdpsf gnd vdrv junction_ps2dn area=160 perim=52
.ends two_rings
