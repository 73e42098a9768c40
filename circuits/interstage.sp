* interstage
.subckt interstage d in vdrv gnd
* shunt coil resonates the stack gate, its compensator and the driver drain near 3.5 GHz
xlis d vdrv coil l=1.33n
* damping, 186 ohm: sets the driver gain near 10 dB
* Raised from 158 ohm, with the driver's current, so that the driver's swing at the
* stack gate compresses later than the stack does (the driver margin of the design review).
xrdamp d vdrv gnd sky130_fd_pr__res_high_po w=5.73 l=2.0
* series block into the stack gate, 15 pF in three plates
* With the compensator the gate holds about 1.7 pF; 5 pF passed only 0.75 of the drain's
* swing to it, 15 pF passes about 0.9.
xcis1 d in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcis2 d in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcis3 d in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends interstage
