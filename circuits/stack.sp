* stack
.subckt stack in n1 n2 n3 out vbs vg2 vg3 vg4 gnd
* four equal devices, 600 um in 150 fingers; junction areas as drawn (layout/stack.py)
* Biased at 14 uA/um (8.4 mA), near the gm3 null of the gm/ID sweep, so the gain
* expands slightly before it compresses; 1.5 dB lower gain than at 18 uA/um.
* body to source in its own p-well, deep n-well to drain; the well junctions are in wells.sp
xm1 n1 in gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=150 ad=99 as=102.5 pd=649.5 ps=675.2
xm2 n2 g2 n1 n1 sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=150 ad=99 as=102.5 pd=649.5 ps=675.2
xm3 n3 g3 n2 n2 sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=150 ad=99 as=102.5 pd=649.5 ps=675.2
xm4 out g4 n3 n3 sky130_fd_pr__nfet_01v8 l=0.15 w=600 nf=150 ad=99 as=102.5 pd=649.5 ps=675.2

* gate feeds, 1 kilohm: far above the gate capacitors at 3.5 GHz, and settled within 5 ns
xrg1 vbs in gnd sky130_fd_pr__res_high_po w=0.69 l=1
xrg2 vg2 g2 gnd sky130_fd_pr__res_high_po w=0.69 l=1
xrg3 vg3 g3 gnd sky130_fd_pr__res_high_po w=0.69 l=1
xrg4 vg4 g4 gnd sky130_fd_pr__res_high_po w=0.69 l=1

* gate capacitors, sized from the extracted stack's Vds peaks at ff_cold_hicap
* M4's share is largest there, so C4 holds the stack alone to 1.84 V and C3 keeps M3
* under it; at tt M4 then swings 0.40 V at P1dB against 0.47-0.58 V for M1-M3. A larger
* one holds its source stiller and moves swing to the device above it: C4 at 12 um (C3
* at 16) gives 14.8 dBm op1db at ss_hot, but 2.29 V and K below 1 at ss_hot and ss_cold.
xc2 g2 gnd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc3 g3 gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc4 g4 gnd sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* neutralizing capacitors, gate to drain
* The p-well to deep n-well junction across each device gave the output a negative
* resistance from 0.3 to 9 GHz; about 55 fF from each upper gate to its drain cancels it.
xcf2 g2 n2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcf3 g3 n3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcf4 g4 out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends stack
