* compensator
.subckt compensator in vbs vdrv shift gnd
* junction areas (ad, as, pd, ps) as drawn (layout/compensator.py)
* nfet_01v8 capacitor on the stack gate, source and drain on a bypassed tap
* The stack turns its output phase up with drive: its gate capacitance falls (1.03 to 0.91 pF
* at tt, M1's Miller share falling as it compresses) and M2's phase lag closes as the stack's
* current rises (pcomp at tt, schematic blocks and the extracted stack). Held about 0.3 V from
* the gate, under its threshold, this device's inversion charge grows with the swing, so the
* capacitance on the gate rises and the interstage turns the phase back down.
* 950 um, raised from 660 with the coil lowered to match: more of its rise falls before the
* stack's phase peaks at -15 to -12 dBm of drive (ampm_excursion_deg 6.5-7.7 against 7.7-10.2).
xmc tap in tap gnd sky130_fd_pr__nfet_01v8 l=0.5 w=950 nf=190 ad=156.75 as=164 pd=1012.7 ps=1065.6

* tap: vbs less a follower's Vgs, lifted by a divider from vdrv
* The follower's Vgs moves with the threshold across the corners, as the capacitor's does;
* its gate draws nothing from vbs. A divider from vbs itself pulled vbs and the reference
* top down while the reference was late, and put 2.03 V across the replica xnc (idle, ff_cold).
* 250 uA in the divider (5.27 and 0.44 kilohm) at tt: tap 0.47 V, 0.31 V under the gate's dc
* (0.29-0.42 V at the five corners). Half of this current left the tap 4.8 mV off 60 ns after
* power-up.
* Follower 1000 um, at a fifth of its former density: the capacitor's Vgs spreads 25 mV from
* ff_cold to ss_hot, against 50 mV at 200 um, and each corner keeps its phase within 8 degrees
* (ss_hot wants the lower Vgs, ff_cold the higher). Its gate loads vbs: bias_loop_pm 50.0
* degrees at ss_cold against 52.7 at 200 um (loop bench).
* follower in its own p-well, body at its source, over a deep n-well on vdrv; the well
* junctions are in compensator_wells.sp
* With its body on gnd its drain to body held all of vdrv, 1.89 V at the ff corners.
xf vdrv vbs shift shift sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1000 nf=200 ad=165 as=172.25 pd=1066 ps=1118.9
xrs shift gnd gnd sky130_fd_pr__res_high_po w=1.41 l=2.63
xra vdrv tap gnd sky130_fd_pr__res_high_po w=0.69 l=10.07
xrb tap shift gnd sky130_fd_pr__res_high_po w=1.41 l=0.7
* bypass, 5 pF: the capacitor's RF current returns here
xctap tap gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends compensator
