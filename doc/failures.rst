Design failures
===============

Each entry is a failure met in simulation, its cause and its fix.

First tone run at tt gives 3.4 dB
---------------------------------

The first whole-amplifier transient (the tone deck at tt, 170 ns, 100 ns supply ramps) gave
3.4 dB of gain. An AC analysis of the same netlist from its operating point gives 24.9 dB from
a 50 ohm source to a 50 ohm load at 3.5 GHz, so the transient measured a half-biased stack and
not a detuned one. At 165-170 ns the stack gate sat at 1.21 V against 0.90 V at the operating
point, M1's drain at 0.06 V (deep triode), and vg2-vg4 0.10-0.40 V low and still moving. Gate
feeds of about 18 kilohm (res_high_po 0.35 x 20 um) into 1-5 pF, and bias taps charging through
resistors of the same order, gave time constants of 25-100 ns.

Fix: every feed and tap time constant at most 12 ns, so that every bias and gate node is within
5 mV of its operating point 60 ns after the supplies are up. The tone bench prints each bias node
at the end of power-up next to its operating point (settle_mv), and a quiet window before the
tone.

The same netlist also had its tanks peaking at 4.47 GHz and the driver's common-source device at
0.56 V of Vds carrying 5.4 mA against the 10 mA that its mirror ratio asks for.

Driver well diodes modelled nothing
-----------------------------------

The driver cascode's pw2dn and ps2dn diodes were written with their areas in square metres
(120e-12). The kit scales diode areas by 1 um, so they came out near 1e-10 um2 and carried no
capacitance. Fix: areas in square micrometres (p-well 260, deep n-well 600), as in the stack.

Driver starved of headroom
--------------------------

The driver's common-source device sat at 0.56 V of Vds and carried 5.4 mA. Fix: the cascode was
widened to 144 um with vcas near 0.93 vdrv, which puts the common-source drain at 0.73 V; the
common-source device is 90 um at a mirror ratio of 10 (9 mA at gm/ID 4.6). The 1 mA mirror
devices moved to L = 0.5 um, because the short-channel PMOS copies were 10-15% apart.

Tanks peaked at 4.3-4.5 GHz
---------------------------

The input, interstage and output resonances were all above the band. Fix: input coil 8 to
3.5 nH, interstage coil 1.6 to 2.0 nH, drain choke 2.2 to 2.0 nH, and the output shunt MIM
removed, since the choke resonates the stack's own output capacitance (about 0.9 pF). The
interstage damping of 150 ohm sets the driver's gain near 10 dB.

Negative output resistance from the well junctions
--------------------------------------------------

With the first gate capacitors, K fell below zero and S22 rose above 1 from 3.5 to 12 GHz. The
p-well to deep n-well junction across each stack device acts as a drain-source capacitance, and
with a capacitor on the gate it gives a negative conductance of about -1/160 S at 11 GHz.
Removing the diodes in a trial run removed it; a resistor in series with the gate capacitor made
it worse. Fix: smaller gate capacitors, and a 5 x 5 um MIM (about 55 fF) from each upper gate to
its drain. K is now above 100 from 0.1 to 12 GHz at every corner run.

Gate capacitors too large, early compression
--------------------------------------------

With C2 at 40 x 40 um, M2 barely swung and M4 took the excess. C2..C4 are now 36, 16 and 11 um
square, sized from the Vds amplitudes at the P1dB step (0.53, 0.51, 0.52 and 0.50 V at tt). At
27 mA (about 50 uA/um) the gain started to fall from -23 dBm of input. The stack bias moved to
8.4 mA (14 uA/um), near the gm3 null of the gm/ID sweep, which lifted op1db at tt from 11.5 to
16.2 dBm and PAE from 11.8 to 28.8% (stepped-drive runs of the circuits, schematic).

Power-up stalls at ff_cold
--------------------------

At -40 C the operating point with every supply at zero comes out false (stack sources near
-0.5 V), and the transient from it stalls in 1e-16 s steps until signoff's time-out. Fix: tone
and idle start their power-up with uic, from every node at zero, which is the true state with the
supplies off. A 30 fF route estimate on the driver's inner node and a 20 x 20 um cascode gate MIM
removed a similar stall at tt.

Ringing at ss_hot from the kit's well junction model
---------------------------------------------------

The tone bench's quiet window at ss_hot showed -35 dBm at the load near 2.5 GHz, sustained from
40 to 85 ns with no input, while K stayed above 100 at the ports. AC impedance probes at d, in,
n1-n3 and out from the ss_hot operating point have positive real parts from 0.1 to 10 GHz, and
a kick from the operating point decays within 4-8 ns with gear integration or with the pw2dn
series resistance set to zero in a scratch copy of the model. The kit's pw2dn carries
rs = 900e-12, divided by the area in um2 (picoohms); where its series-resistance terminal sits
at a non-zero voltage (the driver cascode's source x, the stack's n1-n3), the trapezoidal
transient cuts its step to about 1e-19 s and keeps the 3.5 GHz tanks ringing. The driver's
junction, which bridged x and d, was the main trigger. Fix: the driver cascode's deep n-well
is fed from its drain through 5.2 kilohm (25 times the well's 0.22 pF reactance at 3.5 GHz,
settled in 1.2 ns), so the junction no longer bridges x and d. The tone at ss_hot now prints
gain (quiet -52.7 dBm), at a cost of about 0.75 dB of gain at tt. Not fixed: the stack's own
pw2dn junctions still throw short bursts (one near 77 ns at ss_hot, a 10 mV one near 83 ns at
ff_cold_hicap, where the quiet check still fails). Tying the driver's well to vcas instead
stopped the power-up with "timestep too small".

Early gain droop at ff_cold
---------------------------

Not fixed. At ff_cold the gain falls 1.06 dB between -25 and -12 dBm of input and then stays
flat until real compression near -5 dBm, so op1db lands at 10.4 dBm and PAE at 12%. A per-step
split of the gain puts 0.78 dB of it in M1's large-signal transconductance, 0.13 dB in the
current that reaches M4 and 0.19 dB in the driver. M1 copies the bias's stack reference 17% high
at ff_cold, because its drain sits at 0.93 V against the reference diode's 0.76 V (DIBL at
L = 0.15 um), so it idles at 16.2 uA/um, on the gm3 null of nfet_01v8 at ff and -40 C
(16.1 uA/um). Lowering the stack's density by widening the reference (76 to 96 um against 72)
flattens the droop (0.83 to 0.16 dB, op1db 14.8-17.8 dBm at ff_cold) but at ss_hot it either
brings back the ringing before the tone or keeps the sweep from reaching 3 dB compression. The
fix needs a reference that copies M1's drain voltage (a replica of M2 above the diode), which is
not built.

Ramp-down, a late reference and the dc supply sweeps do not converge
--------------------------------------------------------------------

Not fixed. When the supplies ramp down, out follows vdd through the choke while n3 is held by
its capacitance, and M4's p-well to deep n-well junction is forward-biased by about 0.34 V for
several nanoseconds. The kit's pw2dn and ps2dn models carry rs = 900e-12 (a sub-picoohm series
resistor with an internal node); once such a junction conducts, Newton iteration fails and the
step falls to 1e-22 s (idle at tt aborts at 128 ns with "timestep too small" on out). A reference
arriving 10 ns after the supplies stalls the same way, and the dc sweeps of each supply fail in
gmin and source stepping at vdd = 0 on the driver's pw2dn diode. Solver options (gear, itl4,
trtol, abstol, vntol, gmin, rshunt, KLU) did not help. The idle bench therefore covers the
power-up with the reference ramping with the supplies; the rest stays in signoff/pending. The
forward bias on ramp-down is a real property of the circuit and needs a fix in the stack
(a path that holds the sources to their drains as vdd falls), not in the solver.
