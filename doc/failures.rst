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
