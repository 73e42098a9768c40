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
----------------------------------------------------

The tone bench's quiet window at ss_hot showed -35 dBm at the load near 2.5 GHz, sustained from
40 to 85 ns with no input, while K stayed above 100 at the ports. AC impedance probes at d, in,
n1-n3 and out from the ss_hot operating point have positive real parts from 0.1 to 10 GHz, so
the ringing was not a property of the circuit. The first diagnosis blamed the trapezoidal
integration and fed the driver cascode's deep n-well from its drain through 5.2 kilohm, which
gave ss_hot its gain but left bursts at ff_cold_hicap. The cause was found later and is given
in the next entry: the kit junction's current is quantized. The 5.2 kilohm well feed is kept,
because it also keeps the well junction from bridging the cascode.

Junction current quantized by the kit's picoohm series resistance
-----------------------------------------------------------------

The combined models that signoff loads give pw2dn and ps2dn rs = 900e-12 over the area in um2:
a conductance near 1.5e12 S from each junction to an internal node. The solver then resolves
the junction's current only in steps of one floating-point step of that node's voltage times
1.5e12 S, about 0.24 mA. A DC sweep of one 1320 um2 pw2dn returns exactly 2^-12 A at 0.6 V,
where -29 uA is right. In a transient each quantum lands on a 3.5 GHz node as a 10-30 mV burst,
with the step cut to 1e-15 s. Gear integration does not cure it (it sustains 26 mV p-p near
3.5 GHz at tt). This was behind the bursts that withheld the gain at ff_cold_hicap, the ringing
at ss_hot, the idle runs that stopped, and most of the transient CPU time.

Fix: design/junctions.py reads the kit's combined diode models under $PDK_ROOT at build time
and writes the same two subcircuits, renamed junction_pw2dn and junction_ps2dn, with rs = 0 and
every other parameter and its corner dependence as the kit has it, to build/junctions.sp. The
driver and the stack use them. Figures at tt before (394f308) and after, each from
``signoff sim ... --corner tt`` on the schematic:

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - before
     - after
   * - tone
     - gain_db, quiet_dbm, settle_mv, drift_db
     - 20.95 dB, -56.8 dBm, 5.12 mV, 0.026 dB
     - 21.17 dB, -138.9 dBm, 0.51 mV, 0.0025 dB
   * - sp
     - s21_db, s11_max_db, k_min, delta_max
     - 21.14 dB, -17.21 dB, 302.5, 0.9787
     - 21.23 dB, -17.21 dB, 300.7, 0.9787
   * - pcomp
     - op1db_dbm, pae_pct, vmax_v, ampm_deg, step_drift_db
     - 16.12 dBm, 28.4%, 1.665 V, 22.5 deg, 0.039 dB
     - 15.97 dBm, 27.9%, 1.665 V, 21.7 deg, 0.012 dB
   * - idle
     - pq_mw, vmax_ramp_v
     - 50.27 mW, 1.462 V
     - 50.63 mW, 1.462 V
   * - stress
     - vmax_v
     - 1.825 V
     - 1.825 V
   * - CPU at tt
     - tone, pcomp, idle, stress
     - 18.4, 25.2, 7.8, 16.9 s
     - 3.2, 6.3, 1.8, 4.9 s

The pcomp run after the change also has its first step three times as long (19 steps against
17). S21 and pq moved because the operating point itself carried quantized junction currents.
With the change, main is met at all five corners (18.0 dB at ss_hot to 27.6 dB at ff_cold_hicap)
and pae at ff_cold rose from 12.1% to 16.0%.

Early gain droop at ff_cold
---------------------------

At ff_cold the gain fell 1.06 dB between -25 and -12 dBm of input and then stayed flat until
real compression near -5 dBm, so op1db landed at 10.4 dBm and PAE at 12% (12.2 dBm and 16% once
the junctions were mended). A per-step split of the gain put 0.78 dB of it in M1's large-signal
transconductance, 0.13 dB in the current that reaches M4 and 0.19 dB in the driver. M1 copied
the bias's stack reference 17% high at ff_cold, because its drain sat at 0.93 V against the
reference diode's 0.76 V (DIBL at L = 0.15 um), so it idled at 16.2 uA/um, on the gm3 null of
nfet_01v8 at ff and -40 C. Widening the reference (76 to 96 um against 72) flattened the droop
but at ss_hot brought back the ringing before the tone or kept the sweep from reaching 3 dB
compression, and was not kept.

Fix: the reference device's drain is held under a cascode replica of M2, gated from the vg2
tap, so it sits at vg2 less the replica's Vgs, as n1 does. The plan took the reference gate
from the top of the cascode, which cannot work: that node would sit at the reference's Vgs
(0.76 V at ff_cold), under the replica's own source (0.93 V), so the replica would need a
negative Vds. A low-Vt source follower (480 um at 1 uA/um) therefore shifts the cascode top
down by 0.52-0.63 V to the reference gate, with a 1.8 pF MIM from the top to the gate, and the
pmos mirror is eight times wider so that its copy stays saturated under the top (1.47 V at
ss_cold). M1 now copies the reference within 4% at every corner, and op1db at ff_cold rose to
16.1 dBm on the schematic (15.9 dBm with the stack extracted).

Attempts on the way, each run at the five corners:

- A 100 uA follower sink let the power-up lift vbs and pulled it down in about 50 ns: at
  ff_cold_hicap settle_mv was 4.57 and the quiet window -75 dBm. A 0.5 mA sink settles it.
- The copy into the stack was set once from scratch decks run without signoff's .spiceinit
  (ngbehavior=hsa), which cut the stack current by 13% (tt gain 19.65 dB). The mirror devices
  were sized again under signoff.
- C4 alone (11 to 10 um) brought the stack alone under 1.85 V at ff_cold_hicap on the schematic
  but left op1db at ss_hot at 14.25 dBm, because M1's knee limits there (least Vds 0.20 V) while
  M4 has 0.44 V to spare. The vg2-vg4 tree now gives M1 the largest dc share (1.03, 0.77, 0.67
  and 0.81 V at tt).
- With that split the tree settled only to 4.57 mV at ss_hot, too close to the 5 mV budget. The
  tree now carries 0.8 mA instead of 0.4 mA, which halves its time constant.

The stack stays on when the reference is missing
------------------------------------------------

With the bench reference held at zero, idle drew 228 mW at tt and 364 mW at ff_cold, against
53 and 57 mW with it. vbs stopped at about 1.05-1.12 V, the stack carried 47-105 mA, and
nothing moved between 40 and 400 ns. The follower's sink and the pmos copy both come from the
reference, so without it vbs had no dc path: the follower lifted vbs while the cascode top rose
with vdrv, then switched off once the replica pulled the top to zero, and vbs stayed stored on
its capacitors and on M1's gate. Fix: res_high_po from the cascode top to vbs (w 0.69, l 100,
written then as 100 kilohm; the kit gives 47.6 kilohm at tt).
Without the reference the stack now falls to the tree's current within about 500 ns (idle's
p_noref_mw is 2.3-3.9 mW at the five corners); with it pq moves from 52.81 to 52.49 mW at tt,
because some of the reference flows through the resistor (11 uA at tt, measured later at the
whole amplifier's operating point). A plain pull-down from vbs to
ground was not enough: the cascode top then floated negative through the 1.8 pF MIM, and the
replica's drain to gate reached 2.18 V at ff_cold. idle now runs a microsecond with no
reference at every corner.

The junction diodes cannot be in the drawn stack's schematic
------------------------------------------------------------

lvs refused the pw2dn and ps2dn diodes of the stack's schematic on a four-finger device drawn
in its wells ("the schematic holds ideal elements, which can't be drawn"): Magic's SKY130 rules
extract no pw2dn device, and ps2dn only under the photodiode layer. Fix: the eight junctions
stand in a schematic-only leaf, circuits/wells.sp, beside the stack in pa.sp and the stress
deck, at the areas and perimeters that layout/stack.py prints, and n1-n3 are stack ports.

stack_vmax over 1.98 V once the stack was drawn
-----------------------------------------------

The first extraction of the drawn stack gave stack_vmax 2.083 V at ff_cold_hicap (M4 drain to
source), with C2..C4 at 36, 16 and 11 um. The drawn wells are much smaller than the schematic's
first estimate (p-well 530 um2 against 1320, deep n-well 671 um2 against 2600), and the finger
straps add about 106 fF from drain to source on each device, so the division moved toward M4.
With C4 at 10 um and the vg2-vg4 tree giving M1 the largest dc share, the extracted stack
reached 1.952 V there (pcomp vmax 1.888 V), 30 mV under the limit. Thirteen combinations of
C2..C4, of the dc split and of the gate-drain MIMs were then run on the extraction at the five
corners. C3 at 15 um and C4 at 9.5 um give 1.840 V from stress and 1.786 V from pcomp at
ff_cold_hicap. The cost is about 0.2 dB of op1db at ss_hot (13.96 dBm), where M1-M3 sit at
their knees and M4 keeps about 0.5 V spare: every combination that lifted op1db at ss_hot
towards its 14.5 dBm budget raised M4's peak at ff_cold_hicap over 1.85 V. Folding each device's 150 fingers into one instance
moves stack_vmax by 24-31 mV against the per-finger extraction (doc/extraction.rst) and cuts a
stress run from about 180 s to 8 s of CPU.

Ramp-down, a late reference and the dc supply sweeps did not converge
---------------------------------------------------------------------

When the supplies ramp down, out follows vdd through the choke while n3 is held by its
capacitance, and M4's p-well to deep n-well junction is forward-biased by about 0.3 V for
several nanoseconds. With the kit's picoohm series resistance the step then fell to 1e-22 s
(idle at tt aborted at 128 ns), a reference arriving 10 ns late stalled the same way, and the
dc sweeps of each supply failed in gmin and source stepping. Solver options (gear, itl4, trtol,
abstol, vntol, gmin, rshunt, KLU) did not help.

With the series resistance at zero the runs still stopped, at 144.6 ns on the ramp-down and
128.7 ns with the late reference, on n2. The cause is in ngspice's diode: above fcs times php
it takes the sidewall depletion charge with the bottom junction's coefficient in place of the
sidewall's, so the charge steps by a few fC at about 0.27 V forward, and a transient cannot
pass it. One 1320 um2 pw2dn driven from a 0.6 V ramp through 100 ohm stops at exactly
0.2674 V, at 27 and -40 C, and so does ps2dn. Setting the sidewall capacitance to zero removes
the stop; diode level 1 does not.

Fix: design/junctions.py gives each junction subcircuit two diodes. The kit's diode keeps every
current and the bottom charge, with its sidewall capacitance set to zero. A second, charge-only
diode carries the sidewall capacitance as a bottom junction, with the sidewall's grading,
potential and temperature terms, no current and no breakdown. From -3 to 0.25 V at -40 C the
capacitance equals the kit junction's to six digits, and the split junction passes 0.6 V
forward at every temperature. tone, sp, pcomp and stress give the same figures at tt as
before. idle now runs the ramp-down, the late reference and the four dc sweeps at all five
corners, and vmax_ramp_v is at most 1.888 V (ff_cold_hicap, the bias mirror's PMOS xp2 while
the reference is late). The stack devices stay at or below 1.19 V in every one of these runs.

The model bench's last block step was one period short
------------------------------------------------------

The first driver and stack block runs failed in the model bench: ngspice ended each transient
0.43 ps before its stop time, so ``measure.steps`` found 39 whole periods in the last step
against the 40 that a step must hold, and refused the sweep. Fix: both block decks run 10 ps
past the last step's end.

A one-point .noise gave no contribution table
---------------------------------------------

The noise deck first read the per-device contributions from ngspice's ``noise2`` plot, which a
.noise at a single frequency does not make; the bench's own log check stopped on the error
that followed. Fix: the output density and each poly resistor's contribution are read from
the ``noise1`` plot's spectra at 3.5 GHz, and the bench fails if any of the 15 res_high_po
bodies makes none.

An equally weighted fit placed P1dB up to 2.5 dB off
----------------------------------------------------

The first fit of the bounded AM-AM weighted every step alike. On pcomp's own curves it left the
first step 0.14 dB low, which moved the fitted P1dB 0.13 dB at tt, and on synthetic curves that
droop before they compress it missed P1dB by 0.3 and 2.5 dB: the fit traded the small-signal
reference for the body of the curve. Fix: the first step, and the steps within 1.5 dB of the
block's own measured P1dB, weigh 30 times the others. On 90 synthetic curves (expanding or
drooping, of varied size, knee and sharpness) the fitted P1dB is then within 0.086 dB of the
curve's; elsewhere the fit is looser, with residuals up to 0.27 dB.

AM-PM of 16-20 degrees at P1dB: the stack's gate and its second device
-----------------------------------------------------------------------

pcomp gave 18.3 degrees of AM-PM at P1dB at tt (15.6-19.9 at the five corners) and the model's
ACLR -28.5 to -29.3 dBc at tt and the ss corners. Read per step from a scratch copy of pcomp's
deck at tt (schematic blocks, extracted stack), with a 0 V source in series with the
interstage's MIM to read the current into the stack gate:

- the driver block turned the gate's phase against the source up by 9.0 degrees by -2 dBm,
  while the driver's own input held its phase to 0.05 degree: the stack gate's capacitance
  fell from 1.03 to 0.91 pF as M1 compressed (its gain to n1, and so its Miller share, fell
  from 1.50 to 0.91), and the interstage tank turned that into phase;
- the stack turned out against in up by 10.6 degrees, almost all of it early (+7.3 by a gate
  swing of 0.26 V, at -12 dBm): n2 against n1 went from -13.7 to -3.7 degrees as the vdd
  current rose from 9.9 to 41.8 mA in class AB and M2's lag closed; n1 against in gave
  +3.6, n3 against n2 +2.5 and out against n3 -5.5;
- n1's dc fell 170 mV, vbs held within 2 mV, the driver's cascode node x within 10 mV.

More stack current flattens the stack's phase (+1.4 degrees at 1.5 times the current), but
the gain then loses the expansion that holds op1db, which fell to 9.3 dBm (14.6 dBm at 1.125
times). A PMOS capacitor on the gate, its source, drain and well on an ideal tap of 1.0-1.4 V,
gained capacitance only past 0.4 V of gate swing and left 11.5-13.7 degrees at P1dB at tt: the
gate's capacitance falls here, it does not rise as in the class-AB stage that the PMOS
compensation was made for. An nfet_01v8 capacitor with its source and drain on a tap about
0.3 V under the gate gains capacitance from the first steps (a sweep of its gate with a 3.5 GHz
tone, source and drain at 0.4 V: 133 to 197 fF per 100 um as the swing grows from 0 to 0.75 V
at 0.30 V of Vgs).

Fix: circuits/compensator.sp, that capacitor (660 um, l 0.5) on the gate, its tap bypassed by
5 pF, and the interstage retuned. ampm is then 0.1-6.6 degrees and aclr -31.2 to -34.5 dBc at
the five corners (pcomp and model, at the commit that adds this note).

Not fixed: the phase's early rise. A MOS capacitor's C-V in the kit is soft (133 to 344 fF per
100 um from 0.30 to 0.75 V of Vgs), so its added capacitance grows about as the square of the
swing, while the stack's phase rises by a gate swing of 0.26 V and then stays: the largest
change from the lowest step's phase up to P1dB (ampm_excursion_deg) is 7.5-10.2 degrees against
8, at -10 to -8 dBm of drive.

The compensator's tap from a divider of vbs
-------------------------------------------

The first tap was a divider from vbs to ground (20 kilohm). It follows only half of vbs, so the
capacitor's place on its C-V moved with the corner (ampm 4.1-11.5 degrees); it charged its 5 pF
in 100 ns, which left the tap 77 mV off 60 ns after power-up at ss_hot (tone's settle_mv). At
5 kilohm it settled, but its 150 uA from vbs pulled vbs, and through xrtv the reference top,
down while the reference was late: 2.03 V from gate to drain of the replica xnc at ff_cold
(idle's vmax_ramp_v). Fix: the tap is vbs less an lvt follower's Vgs (no current from vbs),
lifted by a divider from vdrv; vmax_ramp_v is back to 1.893 V. With 126 uA in that divider the
tap still stood 4.8 mV off 60 ns after power-up at ss_hot; at 250 uA every bias node is within
1.3 mV. With the follower's body on gnd, its drain to body held all of vdrv, and pcomp's vmax
read 1.89 V at the ff corners from that dc alone; in its own p-well, body at its source, the
vmax is again the driver cascode's swing (1.71-1.82 V).

A 15 pF interstage block left the gate settling
-----------------------------------------------

To pass more of the driver's swing to the gate, the interstage's series block went from 5 to
15 pF. The gate settles through the stack's own 1 kilohm feed, so the time constant grew from
about 7 to 17 ns and the gate stood 35 mV off 60 ns after power-up at ss_hot; the quiet window
rose from -135 to -104 dBm. Fix: 6.8 pF (two plates). Every bias node is then within 1.3 mV
(tone's settle_mv, at most 1.24 mV at ff_cold_hicap); the quiet window's residual, now from
the gate's slower tail, is -110.6 to -131.0 dBm against -122 to -138 dBm with 5 pF.

The driver's margin at the stack gate (design review R4)
--------------------------------------------------------

The compensator's capacitance rises with drive and detunes the interstage as it turns the
phase, so the driver's swing at the gate compresses earlier: its output P1dB there fell to
1.24 dB above the stack's P1dB drive at ss_hot (1.67 before; the plan's goal is 3 dB). Tried,
each at tt and ss_hot in the model bench: the driver's copy from 0.98 to 1.18-1.83 mA with
damping of 186 and 208 ohm (current-limited at first, then the common-source drain at 0.56 V at ss_hot
sat at the edge of triode: 1.5-2.0 dB); the cascode gate at 0.88 of vdrv (0.84 dB: the
common-source device in triode); the common-source device 120 um (1.36 dB). Fix: the cascode
widened from 144 to 360 um, which lifts the common-source drain (0.67 V at ss_hot) and lowers
its own knee, so that the drain swings 1 V at ss_hot; the driver's copy 1.83 mA,
damping 208 ohm, and the interstage coil 1.28 nH, a little high, so that the compensator's
rising capacitance brings the tank towards resonance as the drive grows. The margin is then
3.47 dB at ss_hot, 4.31 dB at tt, 4.35 dB at ss_cold and 5.41-6.50 dB at the fast corners
(model bench).

The output phase's early excursion: 7.7-10.2 degrees below P1dB
---------------------------------------------------------------

pcomp's ampm_excursion_deg, the largest change of the output phase from the lowest step's up
to P1dB, was 8.63 at tt, 8.93 at ss_hot, 7.67 at ss_cold, 10.23 at ff_cold and 9.41 at
ff_cold_hicap, against a goal of 8. The phase peaks at -15 to -12 dBm of drive, before the
compensator's capacitance has risen, and then falls back. Each attempt below was run as
`signoff sim signoff/homstack.toml pcomp --corner ...` (and model and idle where named) at
the five corners, schematic blocks with the extracted stack, on a copy of the tree per
attempt.

- The tap alone (xrb 0.25 to 2.25 um long, Vgs of the capacitor 0.26 to 0.43 V at tt): a
  higher Vgs starts the capacitor's rise earlier and helps tt and the fast corners (ff_cold
  7.75 at the highest), but ss_hot rose to 9.2-10.7 and its ampm to 9.5 degrees, past 8. The
  best single tap still left ss_hot at 8.86. The capacitor's Vgs spread 50 mV from ff_cold to
  ss_hot, and the two corners want it moved in opposite directions. Not kept.
- The kit's accumulation varactor (sky130_fd_pr__cap_var_lvt) was weighed on paper: its C-V
  in the kit's model is two tanh terms of 0.22 and 0.125 V, and its fundamental capacitance
  against swing, worked from that charge at a bias of 0.1 V, has done 42% of its rise to a
  0.55 V swing by 0.26 V, against 27% for the nfet capacitor at 0.30 V (worked the same way
  from an .ac sweep of its C-V at tt). The combined model library that the benches include does not carry the varactor,
  so it was not simulated.
- Capacitor 1200 um, follower 1000 um, xrb 0.7 um, coil 1.06 nH, damping about 230 ohm: the
  excursion was 6.97-7.83 at the five corners, but the driver's output P1dB at the gate fell
  to 2.07 dB above the stack's P1dB drive at ss_hot and 2.83 dB at ss_cold (model), the
  compensator's channel loading the tank; and idle's vmax_ramp read 2.12 V (M4 gate to source
  at the top of the vdd sweep with vdrv at its top, ff_cold). Not kept.

Fix: the capacitor 950 um; its follower 1000 um, at a fifth of its former density, which
halves the spread of the capacitor's Vgs across the corners (0.295 V at ff_cold, 0.320 V at
ss_hot, 0.310 V at tt); xrb 0.44 kilohm, so the tap sits 0.31 V under the gate at tt; the
interstage coil 1.06 nH and damping 254 ohm; and the driver's common source 150 um in 3 um
fingers, 12.5 times its copy, whose gain makes up what the capacitor's loss takes. At commit
of this note (`signoff sim signoff/homstack.toml tone sp pcomp idle model loop -j 5 --corner
tt,ss_hot,ss_cold,ff_cold,ff_cold_hicap` and `signoff sim signoff/stack.toml stress` at the
same corners):

=================================  ===========  ===========
figure                             before       after
=================================  ===========  ===========
ampm_excursion_deg, tt             8.63         6.81
ampm_excursion_deg, ss_hot         8.93         7.65
ampm_excursion_deg, ss_cold        7.67         5.37
ampm_excursion_deg, ff_cold        10.23        7.66
ampm_excursion_deg, ff_cold_hicap  9.41         6.49
ampm_deg at P1dB                   0.02-6.56    1.03-4.39
aclr_dbc (model)                   -31.2/-34.5  -31.0/-33.6
op1db, ss_hot                      14.35 dBm    14.32 dBm
pae, ss_hot                        19.9%        18.9%
vmax (pcomp)                       1.82 V       1.90 V (tt)
driver margin at the gate (model)  3.47-6.50    3.27-6.79
tone gain, worst                   22.6 dB      23.4 dB
s11, worst                         -12.8 dB     -12.8 dB
K, worst                           133          87
pq, worst                          73.2 mW      80.6 mW
stack_vmax (stress)                1.80 V       1.83 V
vmax_ramp (idle)                   1.893 V      1.893 V
model_agreement, worst             0.37 dB      0.30 dB
bias_loop_pm, worst                52.7 deg     50.0 deg
settle_mv (tone), worst            1.24         1.47
=================================  ===========  ===========

The follower's gate loads vbs, and the local loop's margin is 2.7 degrees lower. pae at
ss_hot is 18.9% against the design budget of 18%.

Not fixed: vmax_ramp's reading at the top of the vdd sweep with vdrv at its top. That sweep
starts from the end of the sweep with vdrv at zero and lands with vbs near vdrv (1.86-1.89 V)
and the stack carrying 0.25-0.37 A, the four devices unequal though in series; this was so
before this change too (M4 gate to source 1.65 V there). M4's reading at that point moved
from 1.65 to 2.0-2.9 V with small changes of the capacitor's width, the coil or the damping
(1000 um: 2.25 V; 900 and 950 um: below the row's worst, which is then xp1 at 1.893 V while
the reference is late). The row is met with the committed sizes, but its margin there
rests on where the sweep's solver lands, not on a design margin.
The state at the end of that sweep was then tried at ff_cold in scratch runs: an operating
point from a guess at it (vbs 1.85 V, the cascode top 0.04 V) converges to the amplifier's own
operating point (vbs 0.74 V); a transient started from it carries 0.27 A at 30 ns and is back
at the operating point by 2.4 us; and vdd ramped over 2 us with vdrv and the reference already
up ends on the operating point. The sweep therefore follows an equilibrium that the amplifier
does not stay in. The same state was found at the commit before the compensator. Not fixed yet:
the dc sweeps are to become slow transient ramps, and signoff/pending carries the row
(design review R44).

The driver's cascode past the amplifier's 3 dB compression
-----------------------------------------------------------

driver_stress (the model's driver block: source and pad, inres, driver, interstage and
compensator into the stack at its bias, drain held) stepped to the driver block's own 3 dB
compression at the stack gate, on the schematic blocks with the extracted stack, read the
cascode xm2 at 2.04 V from drain to source at tt and 2.20 V at ff_cold (2.16 V at
ff_cold_hicap), against 1.98 V. pcomp's vmax held only because the stack compresses first.
The cascode's gate sat at 1.66 V from a divider on vdrv, held as an ac ground by 0.8 pF in the
driver and 2.9 pF to vdrv in the bias, so the cascode took the whole drain swing above vdrv.

The window, each a driver_stress run at ff_cold (stress) and ss_hot (gate_margin_db, the
driver's output P1dB at the stack gate above the stack's P1dB drive, held at 3 dB):

===============================================  ===============  ==================
cascode gate                                     vmax, ff_cold    margin, ss_hot
===============================================  ===============  ==================
divider at 1.66 V, 0.8 + 2.9 pF (before)         2.197 V          3.27 dB
divider kept, 1.2 pF to ground only              2.040 V          2.82 dB
fed from vdrv, 0.8 pF to ground                  1.811 V          3.01 dB
fed from vdrv, 2.0 pF to ground                  1.998 V          3.36 dB
fed from vdrv, 1.2 pF to ground (committed)      1.907 V          3.21 dB
===============================================  ===============  ==================

A smaller bypass lets the gate follow more of the drain's swing, which lowers the cascode's
stress and makes the driver compress sooner; raising vcas to vdrv lifts x by about 0.14 V,
which gives both a lower stress and more margin. Fix: the bias's divider and its 2.9 pF go,
vcas is fed from vdrv through 5.2 kilohm (6 ns with the bypass), and the driver's own bypass
is 24.5 x 24.5 um, about 1.2 pF. driver_vmax 1.714-1.909 V and gate_margin 3.21-6.67 dB at
the five corners on the schematic; every homstack row held (Rollett K fell by about a third,
to 57 at ss_cold, far above 1).

The high-current start of edges is not the dc sweep's state
-----------------------------------------------------------

idle's vdd sweep with vdrv at its top ended at tt in a state drawing 0.867 W (217 mA from vdd,
84.6 mA from vdrv) with vbs at 1.77 V. edges starts one run from that state by initial
conditions: holding the bias nodes (vbs, in, t, nr) at the sweep's values gave 0.65 W,
holding also the compensator's shift and tap 0.653 W, and holding out, n1-n3, x, dnw and d too
0.77 W at the first point, down to 0.66 W within 0.2 ns. From every start vbs falls from 1.77
to 1.32 V in 4.5 ns and the operating point is back within 400 ns. A fresh dc sweep lands on
the operating point; only the old sequence (op, power-up and ramp-down, vdd swept with vdrv at
zero, then with vdrv at its top) ends in the high state, so it follows the sweep's history
and no transient holds it. Where the extra 60 mA from vdrv flowed was not found. edges keeps
the start with the bias nodes, shift and tap held (its check asks for more than three times the
operating point's power at the start), and startup is met from it at every corner.

The compensator's tap plate over its gates
------------------------------------------

The first drawing of the compensator spread the tap over the capacitor device on a metal 3
plate with a via row on every tied bus. Magic gave 143.5 fF from the stack gate (in) to tap,
against 108.2 fF without the plate: metal 3 over the poly gates and the metal 2 gate buses is
a linear capacitance on the stack gate, beside the device's own. Fix: no metal 3 over the
gates; each row's drain bus is tied to the next source bus on metal 1, and a 1.7 um source
collector carries a via stack to the bypass MIM's top plate.

The driver's gate margin on the drawn blocks
--------------------------------------------

With the driver and the compensator drawn and extracted, driver_stress gave gate_margin
2.73 dB at ss_hot against 3.21 dB on their schematics (3.53 dB with every block from its
schematic): the driver's output P1dB at the stack gate fell from about 8.3 to 7.80 dBm. Their
wiring loads the interstage's tank (the driver's drain to x 63 fF and to vcas 19 fF; the
compensator's 42 fF from the stack gate to ground). At ss_hot's 3 dB step the waveforms show
the driver running out of voltage at the bottom of its drain swing: x falls to 0.23 V and d to
0.35 V, both devices in triode, and vcas dips to 1.56 V through its coupling. Each lever was
judged by the margin it gives at ss_hot against pcomp's phase excursion at ff_cold (7.70
degrees there, against 8), on the drawn blocks:

======================================  ================  ==========================
change                                  margin, ss_hot    excursion, ff_cold
======================================  ================  ==========================
interstage coil 0.98 nH                 3.35 dB           8.14 degrees (8.05 ss_hot)
interstage coil 1.02 nH                 3.05 dB           7.96 degrees
driver copy xp2 680 / 560 / 960 um      +0.12 / +0.06 /   +0.15 degrees at 680 um
                                        -0.27 dB
cascode gate bypass 30 x 30 um          +0.09 dB          +0.09 degrees; driver_vmax
                                                          1.916 V at ff_cold
series block plate 40 or 20 um          -0.09 / +0.04 dB  +0.21 degrees at 20 um
damping 220 / 300 ohm (at 1.06 nH)      small             7.98 / 7.90 degrees
======================================  ================  ==========================

The coil is the strongest lever, about 1.4 dB of margin for each degree of excursion. Fix:
the interstage coil 1.02 nH and its damping 270 ohm (7.92 degrees at ff_cold against 7.96 at
254 ohm): gate_margin 3.06-6.55 dB at the five corners, the excursion at most 7.92 degrees,
every row met. Both are thin; more room on both would need the compensator itself.

Drawing slips
-------------

- The driver's drain collectors first started their full-height via stack 0.9 um above the
  exit, to keep the via2 cuts clear of the exit's; that left a 0.1 um gap in metal 1 to 3 beside
  the exit, and both DRC decks flagged m1.2, m2.2 and m3.2. Fix: the metals run on
  continuously and only the cuts start higher.
- A driver drawn with the metal 1 that joins the cascode's n-well ring to dnw taken out still
  passed lvs: the ring holds no device, and the dnw label sits on the resistor's head, so the
  netlists still match. So the driver's planted layout fault is the cascode's body strap, which
  lvs does see, and ``tests/test_layout_driver.py`` checks the ring's tie to dnw on metal 1.
- The compensator's MIM was first to sit over its devices, about 3,300 um2 in all; rule
  capm.10 (no capm straddling diffusion, poly, li or metal 1) is in the kit's
  ``sky130A.lydrc`` but checked neither by signoff's deck nor by Magic, so the MIM sits beside
  the devices (5,935 um2).

The drawn bias
--------------

- Two drops of one net (ground, at x 59.2 um) landed side by side on the channel, each with its
  own via stack onto the track, and their via2 cuts stood 0.1 um apart (KLayout via2.2). Fix: a
  drop that lands within 1 um of another of its net joins that one's via stack on metal 3.
- ``layout/extract.py`` matched the cut extraction's fingers to the signed ones by their drain
  and source nets. The cut copy has no schematic to match, so only labelled nets keep their
  names, and the replica xnc's drain t came out as Magic's own name (``a_631_9100#``): "the cut
  extraction's X78 (nr, a_631_9100#) matches no single device". Fix: a cut finger is matched on
  the nets a label names (gate and source/drain), and two signed devices that it could both be
  still stop the script.
- The same script took each deep n-well's net to hold one substrate junction; the bias has two
  deep n-wells on vdrv (the replica's and the follower's), and it stopped with "2 substrate
  junctions on xnc's deep n-well vdrv". Fix: each device's substrate junction is the one at its
  drawn outline's area.
- The first interdigitation gave each place to the copy furthest behind its share, ties to the
  later name: xp0 and xp1 sat +1.04 and -1.04 um from the pmos row's centre and xn0's single
  column 1.66 um off the middle of its row (``tests/test_layout_bias.py`` held them to one gate
  pitch). Fix: each row is mirrored about its middle, half of every copy's columns a side,
  the odd columns in the middle with xn0 at the centre: the pmos copies' centroids at 0, xn1's
  and xns's 0.15 and 0.33 um off.
- Resistor heads are now drawn at any width of 0.35 um or more (the bias uses 2.82 and
  11.46 um); the compensator's test case of a width "no head is drawn for" (1.0 um) became
  drawable, so the case now holds a 0.3 um resistor, under the kit's narrowest.
