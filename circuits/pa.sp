* pa
.subckt pa rfin rfout vdd vdrv iref gnd
xinres rfin g vbd gnd inres
xdriver g d vcas gnd driver
xinterstage d in vdrv gnd interstage
xstack in out vbs vg2 vg3 vg4 gnd stack
xoutnet out rfout vdd gnd outnet
xbias iref vbd vbs vg2 vg3 vg4 vcas vdd vdrv gnd bias
.ends pa
