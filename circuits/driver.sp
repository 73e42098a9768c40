* driver
.subckt driver g d vcas x dnw gnd
* common source, 150 um in 3 um fingers, 12.5 times its copy in bias.sp
* Widened from 90 um with its copy: at 90 um its drain's dc (0.56 V at ss_hot) sat at the
* edge of triode, and the driver's swing at the stack gate compressed early. From 120 um
* with the wider compensator, whose loss took 1.4 dB of gain: at 140 um the phase excursion
* at ss_hot fell from 8.1 to 7.8 degrees (pcomp) and the gate margin held 3.2 dB (model).
* Junctions as drawn by layout/driver.py (five rows of ten fingers).
xm1 x g gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=24.75 as=29.10 pd=166.50 ps=199.40
* No route estimate on x: the drawn route between the two devices is in the extraction.

* cascode in its own p-well over its own deep n-well, whose junctions are in driver_wells.sp
* The drain reaches vdrv plus the swing, so the body sits at the source.
* Wider than the common source: its lower Vgs leaves the common source 0.77 V at tt
* (0.67 V at ss_hot), and its own knee low, so that the drain can swing 1 V at ss_hot.
* Junctions as drawn by layout/driver.py (five rows of 24 fingers).
xm2 d vcas x x sky130_fd_pr__nfet_01v8 l=0.15 w=360 nf=120 ad=59.40 as=63.75 pd=399.60 ps=432.50
* deep n-well fed from the drain through 5.2 kilohm: about 60 times its 0.55 pF at 3.5 GHz,
* settled in 3 ns (the well's capacitance scaled from 0.22 pF at 144 um)
* Tied straight to the drain, the well junction bridged x and d, and its near-zero kit
* series resistance kept a 2.5-3.6 GHz ringing alive in the trapezoidal transient at ss_hot.
xrdnw d dnw gnd sky130_fd_pr__res_high_po w=0.69 l=10
* cascode gate bypass, 1.2 pF to ground, the gate's only one; the bias feeds vcas from vdrv
* Held as an ac ground at 1.66 V (0.8 pF here, 2.9 pF to vdrv in the bias), the cascode took
* the whole drain swing above vdrv: 2.04 V drain to source at tt, 2.20 V at ff_cold, at the
* driver block's own 3 dB compression. Smaller, the gate follows more of the drain's swing and
* the driver compresses sooner: 0.8 pF gives 1.81 V at ff_cold but leaves the driver's output
* P1dB at the stack gate 3.01 dB above the stack's P1dB drive at ss_hot; 2.0 pF gives 3.36 dB
* but 2.00 V. At 1.2 pF, 1.71-1.91 V at the five corners and 3.21 dB at ss_hot (driver_stress,
* schematic blocks and the extracted stack). Kept at 1.2 pF on the drawn blocks, where it
* trades as little: 30 x 30 um (about 1.8 pF) gives 0.09 dB more margin at ss_hot but 1.916 V
* at ff_cold against 1.843 V, and raises pcomp's phase excursion at ff_cold 0.09 degrees
* (driver_stress and pcomp, drawn blocks, interstage coil at 1.06 nH).
xcvcas vcas gnd sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
.ends driver
