* pa
.subckt pa rfin rfout vdd vdrv iref gnd
xinres rfin g vbd gnd inres
xdriver g d vcas gnd driver
xinterstage d in vdrv gnd interstage
xcompensator in vbs vdrv gnd compensator
xstack in n1 n2 n3 out vbs vg2 vg3 vg4 gnd stack
xwells n1 n2 n3 out gnd wells
xoutnet out rfout vdd gnd outnet
xbias iref vbd vbs vg2 vg3 vg4 vcas vdd vdrv gnd bias
.ends pa
