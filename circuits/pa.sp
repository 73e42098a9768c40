* pa
.subckt pa rfin rfout vdd vdrv iref gnd
xinres rfin g vbd gnd inres
xdriver g d vcas x dnw gnd driver
xdriver_wells x dnw gnd driver_wells
xinterstage d in vdrv gnd interstage
xcompensator in vbs vdrv shift gnd compensator
xcompensator_wells shift vdrv gnd compensator_wells
xstack in n1 n2 n3 out vbs vg2 vg3 vg4 gnd stack
xwells n1 n2 n3 out gnd wells
xoutnet out rfout vdd gnd outnet
xbias iref vbd vbs vg2 vg3 vg4 vcas vdd vdrv nr gnd bias
xbias_wells nr vbs vdrv gnd bias_wells
.ends pa
