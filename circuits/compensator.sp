* compensator
.subckt compensator in vbs gnd
* nfet_01v8 capacitor on the stack gate, source and drain on a tap below it
* The stack's gate capacitance falls with drive (1.03 to 0.91 pF at tt, M1's Miller share
* falling as it compresses), and M2's phase lag closes as the stack's current rises; both
* turn the phase up. Held just under its threshold, this device's inversion charge grows
* with the swing, so the gate capacitance rises and the interstage turns the phase back.
xmc tap in tap gnd sky130_fd_pr__nfet_01v8 l=0.5 w=480 nf=96 ad=72 as=72 pd=560 ps=560

* tap at about half of vbs, so the device sits about 0.37 V under the gate and follows
* M1's threshold through vbs; 20 kilohm in all, 39 uA from the follower that holds vbs
xrtop vbs tap gnd sky130_fd_pr__res_high_po w=0.69 l=19.3
xrbottom tap gnd gnd sky130_fd_pr__res_high_po w=0.69 l=21
* bypass, 5 pF: the device's RF current returns here, not through the divider
xctap tap gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends compensator
