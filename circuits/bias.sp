* bias
.subckt bias iref vbd vbs vg2 vg3 vg4 vcas vdd vdrv nr gnd
* Junction areas (ad, as) and perimeters as layout/bias.py draws them; the copies of the two
* interdigitated rows share their source columns, so each takes its drains' figures for both.
* reference diode, 100 uA from the bench
xn0 iref iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=0.66 as=0.66 pd=4.66 ps=4.66

* 1.07 mA into the pmos mirror
* Long devices hold the copies to a few percent across their drain voltages.
xn1 p iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.5 w=44 nf=22 ad=7.26 as=7.26 pd=51.26 ps=51.26
* Eight times wider than 1 mA needs: 0.15-0.19 V of saturation voltage keeps xp1
* saturated under the cascode top, 1.47 V at ss_cold.
xp0 p p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.5 w=480 nf=96 ad=79.2 as=79.2 pd=511.68 ps=511.68
xp1 t p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.5 w=480 nf=96 ad=79.2 as=79.2 pd=511.68 ps=511.68
* driver copy, 820/480 of the 1.07 mA: 1.83 mA, raised from 440 um with the driver's width
* Kept on the drawn blocks: 680 um gives 0.12 dB more gate margin at ss_hot but raises pcomp's
* phase excursion at ff_cold 0.15 degrees, 560 um gives less margin than 680, and 960 um
* costs 0.27 dB at ss_hot (driver_stress and pcomp, drawn blocks).
xp2 vbd p vdrv vdrv sky130_fd_pr__pfet_01v8 l=0.5 w=820 nf=164 ad=135.3 as=135.3 pd=874.12 ps=874.12

* stack reference, 1/8.3 of a stack device: 8.5 mA, 14 uA/um at tt
* Its drain sits near M1's drain voltage, so M1 copies it within 4% at the locked corners
* (6% at ff, 85 C and 3.465 V, where the cascode replica leaves saturation);
* as a diode at its own Vgs it was copied 17% high at ff_cold through DIBL.
xnr nr vbs gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=11.88 as=13.04 pd=77.94 ps=86.52
xcvbs vbs gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* cascode replica of M2, gated from the vg2 tap: nr settles at vg2 less its Vgs, as n1
xnc t vg2 nr nr sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=11.88 as=13.04 pd=77.94 ps=86.52
* reference gate from the cascode top through a follower
* The top cannot drive the gate directly: it sits above nr, and nr above the gate.
* A low-Vt follower at 1 uA/um shifts it down 0.52-0.63 V.
xnf vdrv t vbs vbs sky130_fd_pr__nfet_01v8_lvt l=0.15 w=480 nf=96 ad=79.2 as=82.1 pd=511.68 ps=532.84
* follower sink, 0.5 mA
* It alone pulls vbs down after the power-up lifts it: 100 uA took 50 ns.
xns vbs iref gnd gnd sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=10 ad=3.3 as=3.3 pd=23.3 ps=23.3
* top to gate, 1.8 pF
* A 10% reference step settles in 4 ns with no overshoot at ss_hot and ff_cold.
xcc t vbs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* top to gate, a dc path for vbs while the reference is missing: 47.6 kilohm at tt
* (40-55 at the five corners), 11 uA at the operating point (9.7-13 uA at 0.52-0.63 V;
* schematic, the whole amplifier's dc operating point). Without it the follower lifts vbs
* on power-up and leaves it stored there, and the stack idles at 4 to 7 times its current.
xrtv t vbs gnd sky130_fd_pr__res_high_po w=0.69 l=100
* the replica's and the follower's well junctions are in bias_wells.sp

* driver reference, 1/12.5 of the driver at its finger width
xnd vbd vbd gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=1.98 as=2.85 pd=13.32 ps=19.9
xcvbd vbd gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vg2-4 tree from vdd down to a replica of a stack device, so the taps carry Vgs
* 0.8 mA keeps every tap under 0.6 kilohm, so tap and gate settle within 12 ns.
* M1 gets the largest dc share (1.03 V at tt), since its knee sets op1db at ss_hot;
* M4 keeps about its Vgs, since its peak sets vmax at ff_cold_hicap.
xr4 vdd vg4 gnd sky130_fd_pr__res_high_po w=11.46 l=0.9
xr3 vg4 vg3 gnd sky130_fd_pr__res_high_po w=2.82 l=5.67
xr2 vg3 vg2 gnd sky130_fd_pr__res_high_po w=2.82 l=6.83
xr1 vg2 rep gnd sky130_fd_pr__res_high_po w=2.82 l=9.4
* replica at the stack's finger width, 17 uA/um against the stack's 14
xnrep rep rep gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=12 ad=7.92 as=9.08 pd=51.96 ps=60.54

* tap bypass to vdd and gnd in the tree's ratio, so a tap follows a supply edge
xcv4 vg4 vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcg4 vg4 gnd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcv3 vg3 vdd sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcg3 vg3 gnd sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcv2 vg2 vdd sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
xcg2 vg2 gnd sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* cascode gate fed from vdrv; its one bypass, 1.2 pF to ground, is in the driver
* The feed carries no dc, so vcas sits at vdrv, not at the former divider's 1.66 V: x sits
* 0.14 V higher, so the cascode's drain-source starts lower under the same drain swing and
* the common source keeps more of its knee. With the divider and 1.2 pF to ground alone,
* 2.04 V at ff_cold and a gate margin of 2.82 dB at ss_hot; fed from vdrv, 1.91 V and 3.21 dB
* (driver_stress, schematic).
* 5.2 kilohm with the bypass: 6 ns, within the stack taps' 12 ns.
xrc1 vdrv vcas gnd sky130_fd_pr__res_high_po w=0.69 l=10
.ends bias
