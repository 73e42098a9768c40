* bias_wells with the replica's p-well junction on t instead of its bulk nr: no p-well junction on xnc's bulk
.subckt bias_wells nr vbs vdrv gnd
xdpwc t vdrv junction_pw2dn area=99.14 perim=40.58
xdpsc gnd vdrv junction_ps2dn area=165.35 perim=52.02
xdpwf vbs vdrv junction_pw2dn area=410.05 perim=83.08
xdpsf gnd vdrv junction_ps2dn area=537.03 perim=94.52
.ends bias_wells
