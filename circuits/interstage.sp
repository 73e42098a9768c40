* interstage
.subckt interstage d in vdrv gnd
* shunt coil resonates the stack gate, its compensator and the driver drain near 3.5 GHz
* Tuned a little high, so that the compensator's capacitance, rising with drive, brings the
* tank towards resonance and the driver's swing at the gate compresses later.
* Lowered from 1.28 nH with the compensator's width; lower still, the driver's margin at the
* gate rises and the early phase with it (1200 um at 0.94 nH: 2.9 dB, 8.0 degrees, ss_hot).
* Lowered from 1.06 nH once the driver and the compensator were drawn: their wiring took
* 0.5 dB of the margin, 2.73 dB at ss_hot. At 1.02 nH (with 270 ohm below) 3.06 dB at ss_hot,
* 4.16-6.55 dB at the other corners, and pcomp's phase excursion at ff_cold 7.92 degrees from
* 7.70; 0.98 nH gives 3.35 dB but 8.14 degrees (driver_stress and pcomp, drawn blocks). The
* excursion at ff_cold bounds this coil.
xlis d vdrv coil l=1.02n
* damping, 270 ohm: with the tank's loss, sets the driver's gain
* Raised from 158 ohm with the driver's current, so that the driver's swing at the stack
* gate compresses later against what the stack needs at its P1dB; from 208 ohm with the
* wider compensator, whose channel loads the tank. At 1.02 nH, 270 ohm lowers pcomp's phase
* excursion at ff_cold: 7.92 degrees, against 7.96 at 254 ohm; 220 and 300 ohm raised
* it at 1.06 nH (7.98 and 7.90 against 7.70; pcomp, drawn blocks).
xrdamp d vdrv gnd sky130_fd_pr__res_high_po w=5.73 l=3.35
* series block into the stack gate, 6.8 pF in two plates
* More passes more of the drain's swing to the gate, but the gate settles through the
* stack's 1 kilohm feed: 15 pF left it 35 mV off 60 ns after power-up (tone, ss_hot).
xcis1 d in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcis2 d in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends interstage
