* interstage
.subckt interstage d in vdrv gnd
* shunt coil resonates the stack gate and the driver drain at 3.55 GHz
xlis d vdrv coil l=1.6n
* damping, 150 ohm: sets the driver gain near 10 dB
xrdamp d vdrv gnd sky130_fd_pr__res_high_po w=5.73 l=1.5
* series block into the stack gate
xcis d in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends interstage
