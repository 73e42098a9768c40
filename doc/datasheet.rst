homstack datasheet
==================

homstack is a two-stage power amplifier for 3.3-3.8 GHz on SKY130, one per antenna element of
a massive-MIMO transmitter, delivered as hard IP. A cascode driver on 1.8 V feeds a stack of
four nfet_01v8 devices on 3.3 V, each in its own p-well over its own deep n-well, body tied to
source and deep n-well to drain. Capacitors on the upper three gates divide the drain's swing
of about twice the supply among the four devices, so the stack drives a bare 50 ohm port with
no transformer. An nfet_01v8 capacitor on the stack gate, held under its threshold from a tap
that follows the stack's bias, gains capacitance with drive where the stack's gate loses it,
so that the interstage turns back the phase that the stack gains as it compresses. A bias
block makes every bias from one 100 uA reference.

Every figure here comes from ngspice with the kit's models, at the five locked corners, with
the four core blocks (the stack, the driver, the compensator and the bias) drawn and extracted
(the project's signed netlists of their layouts) and every other block (inres, interstage,
outnet, the coils) from its hand-written schematic, unless it says that it comes from the model. The tables and plots
marked *generated* are made by ``make datasheet`` (``records/datasheet.py``) from ``signoff
run`` on every configuration, and each names the commit it was made at.

Pins
----

======  =========  ====================================================================
pin     direction  function
======  =========  ====================================================================
rfin    in         RF input, 50 ohm, through a pad of 70 pH and 125 fF
rfout   out        RF output into a bare 50 ohm port, through a pad of 70 pH and 125 fF
vdd     supply     stack supply, through the drain choke (2 nH, Q 12, outside the core)
vdrv    supply     driver and bias supply
iref    in         bias reference, 100 uA into a diode-connected nfet_01v8
gnd     supply     ground
======  =========  ====================================================================

The coils (input shunt 3.5 nH, interstage 1.02 nH, drain choke 2 nH) are lumped models of Q 12 at
3.5 GHz outside the drawn core.

Operating conditions
--------------------

=====================  ==============  =========================================
quantity               range           locked corners
=====================  ==============  =========================================
frequency              3.3-3.8 GHz     3.5 GHz for every compression figure
vdd                    3.135-3.465 V   3.3 (tt), 3.135 (ss), 3.465 (ff)
vdrv                   1.71-1.89 V     1.8 (tt), 1.71 (ss), 1.89 (ff)
temperature            -40 to 85 C     27 (tt), 85 (ss_hot), -40 (the other three)
process                tt, ss, ff      R and C high at ss_hot and ff_cold_hicap,
                                       low at ff_cold
reference              100 uA
source and load        50 ohm
=====================  ==============  =========================================

Absolute maximum ratings
------------------------

The limit that every rating below protects is the specification's 1.98 V across any terminal
pair of any MOS device; deep n-well to substrate carries the drain's own voltage by
construction and is held to its own breakdown (about 16.4-17 V), printed as ``vwell_v``.

========================================  ==============================================
condition                                 what was run, and its largest device voltage
========================================  ==============================================
every corner, up to 3 dB compression      pcomp: 1.58-1.80 V at the five corners (vmax
                                          row; 1.802 V at ff_cold_hicap); stress, the
                                          stack alone to its own 3 dB compression:
                                          1.824 V at ff_cold_hicap
the driver block to its own 3 dB          driver_stress, past the amplifier's own
compression at the stack gate             compression: the driver's cascode 1.70-1.89 V
                                          (driver_vmax row), the compensator's devices
                                          1.68-1.82 V (compensator_vmax row)
supply edges: up or down in 20 ns,        edges at every corner: 1.914 V (ff_cold, the
either order, each supply ramped over     bias's xnc as vdrv comes back up with vdd at
2 us with the other at zero or at its     zero; vmax_ramp and bias_vmax rows); a supply
top, the reference late or missing        edge faster than 20 ns is outside the ratings
drive into 50 ohm                         make vswr (matched load), every MOS counted:
                                          all hold to -4.0 dBm available at
                                          ff_cold_hicap (1.921 V) and to -2.5 dBm at
                                          ff_cold (1.891 V); M1's drain to gate passes
                                          1.98 V from -2.5 dBm (ff_cold_hicap) and
                                          -1.0 dBm (ff_cold), past the amplifier's 3 dB
                                          compression
2:1 VSWR, any phase                       make vswr at ff_cold_hicap, every MOS counted:
                                          M4's drain to source passes 1.98 V from -14.5
                                          dBm available at the 0 and 45 degree phases
                                          (the sweep's lowest drive, -16.0 dBm, holds at
                                          every phase, at most 1.926 V); ff_cold holds
                                          every phase to -11.5 dBm (at most 1.915 V)
deep n-well to substrate                  at most 6.67 V (vwell_v, pcomp at
                                          ff_cold_hicap; 5.63 V at tt), against the
                                          junction's breakdown of about 16.4-17 V
========================================  ==============================================

The IP is therefore rated, with every MOS of the stack, the driver, the compensator and the
bias counted, for a matched 50 ohm port up to -4.0 dBm of available drive, and for a 2:1 VSWR
at any phase up to -16.0 dBm at ff_cold_hicap and -11.5 dBm at ff_cold. With the cascode's
gate fed from vdrv and bypassed by 1.2 pF alone, the driver is no longer the device that
limits the matched port: it holds to its own 3 dB compression (driver_stress), and into
50 ohm it is the stack's M1, from drain to gate, that passes 1.98 V first, 1.5 dB higher in
drive than the driver's cascode did before. At full drive a 2:1 mismatch at the inductive
phases puts M4 up to 3.18 V (+8 dBm, 45 degrees, ff_cold_hicap): a bare antenna port needs
its drive backed off, or a VSWR guard. No bias device is the worst at any drive or phase; the
compensator's follower (1.56-1.59 V, drain to source) is the worst device at low drive into
the matched load. These figures are from ``make vswr`` at commit 12d2845 (doc/records.rst),
in drive steps of 1.5 dB, with the stack, the driver and the compensator extracted and every
other block from its schematic. Mismatch moves the figures by little: over
32 fixed-seed samples at ff_cold_hicap pcomp's vmax spans 1.794-1.809 V and stress's
1.782-1.830 V, and at ff_cold pcomp's reaches 1.766 V (make mismatch); the vswr runs have no
mismatch samples.

Performance
-----------

The table below gives every row of every configuration at each locked corner, with its
limit, its status over all five corners as ``signoff run`` judged it, and its source: the
amplifier's rows simulate the whole amplifier on transistors with the four core blocks
extracted and every other block from its schematic; the stack's row
simulates the stack with its interstage, compensator, outnet and bias; the driver's and the
compensator's rows simulate the model's driver block (source and pad, inres, driver,
interstage and compensator into the stack at its bias) stepped to its own 3 dB compression
at the stack gate; the bias's row reads the edges bench over the drawn bias's devices; the
model rows
come from the behavioural model, fitted at that corner to block simulations of the same
netlists. ``main_tt``, ``pq`` and ``pq_mismatch`` are rows of typical only.
``ampm`` and ``aclr`` are the specification's stretch rows: printed, and gating nothing.
``vmax_ramp`` (the architecture's budget for supply edges) and ``gate_margin`` (the driver's
output P1dB at the stack gate at least 3 dB above the stack's P1dB drive) are the project's
own rows.

op1db, pae, ampm and ampm_excursion_deg, and the model's op1db, are read against the gain and
phase of pcomp's first step, -25 dBm of available drive. That step is already compressed at the
fast corners (main lies 0.33 dB under s21 at ff_cold and 0.46 dB at ff_cold_hicap), so the
compression point against the small-signal gain lies lower there.

.. include:: datasheet/rows.rst

.. include:: datasheet/s21_spread.rst

Bias reference loop
-------------------

The stack's bias reference is a feedback loop: the reference device xnr, the cascode replica
xnc, the low-Vt follower xnf and the 1.8 pF capacitor and resistor from the cascode top t back
to vbs. The loop bench (``benches/loop.py``) cuts it with a Tian probe at three gates, each in
its own copy of the netlist, with the whole amplifier at its operating point around it: xnr's
gate (the main loop), the follower's gate (the local loop through the capacitor and resistor)
and xnc's gate (the weak loop through the stack and the vg2 tap, whose loop gain stays far
below 1). ``bias_loop_pm`` judges the smallest phase margin, which is the local loop's at every
corner, 50.0-53.0 degrees against the limit of 45 (the plan's goal of 60 is not reached).
``make reference-step`` checks it in time: a fast kick of current into the cascode top
overshoots 18.2% at tt and 18.3% at ss_hot, as a two-pole loop with that margin does
(doc/records.rst).

.. include:: datasheet/loop.rst

Records outside CI
------------------

Four make targets run where CI does not, each recorded in doc/records.rst with the commit and
the run that made it:

- ``make crossings``: every row at the four crossings of the specification's ranges that the
  locked corners leave out (ss with R and C low at 85 C on the low supplies, ff at 85 C on the
  low supplies, tt at -40 and at 85 C). Every row is met at all four, the stretch rows too.
  op1db is closest, at 13.57 dBm at ss_rclow_hot, where the model gives 13.49 dBm and pae is
  16.5%; model_agreement is at most 0.34 dB, vmax at most 1.709 V (tt_cold) and stack_vmax
  at most 1.847 V (tt_hot).
- ``make mismatch``: pcomp and stress over 32 fixed-seed mismatch samples at ff_cold_hicap and
  ff_cold. op1db spans 17.50-18.14 dBm at ff_cold_hicap and 16.28-17.30 dBm at ff_cold;
  vmax at most 1.809 V (pcomp, ff_cold_hicap) and 1.830 V (stress, ff_cold_hicap).
- ``make vswr``: the whole amplifier, driver and bias included, from its 50 ohm source into 8
  phases of a 2:1 VSWR and a matched load at both fast corners, -16 to +8 dBm available
  (see the ratings above).
- ``make reference-step``: a 10% step of the bias reference and a kick into the cascode top
  in the whole amplifier at tt and ss_hot, beside the loop bench's margins.

CI also runs a 16-sample mismatch of idle at typical: pq spans 72.6-77.8 mW (``pq_mismatch``
in the table).

Curves
------

Each plot is generated; its footnote and its PNG metadata name the ``signoff run`` and commit
that made it.

.. figure:: datasheet/gain_pae.png

   Gain and PAE against output power at 3.5 GHz, five corners: pcomp's steps, transistors
   (stack extracted, other blocks schematic).

.. figure:: datasheet/ampm.png

   AM-PM against output power, five corners: pcomp, transistors. The specification's stretch
   bound of 8 degrees at P1dB is met at every corner (1.5-4.7 degrees), and the phase stays
   within 5.4-7.9 degrees of the -25 dBm step's at every step up to P1dB.

.. figure:: datasheet/sparams.png

   \|S21\|, \|S11\| and Rollett's K from 0.1 to 12 GHz, five corners: sp, transistors, 50 ohm
   ports behind the pads.

.. figure:: stack_layout.png

   The stack's layout (``make picture``, from the GDS that ``layout/stack.py`` draws).

.. figure:: compensator_layout.png

   The compensator's layout, 117 x 51 um: the bypass MIM, the capacitor device, the tap's
   resistors and the follower in its wells (``layout/compensator.py``).

.. figure:: driver_layout.png

   The driver's layout, 31 x 60 um: the common source, the cascode in its wells, the deep
   n-well feed and the cascode gate's bypass (``layout/driver.py``).

.. figure:: bias_layout.png

   The bias's layout, 304 x 91 um: top to bottom, the pmos copies interdigitated in one row,
   the device row (the nmos reference and its copies interdigitated, the other references,
   the replica and the follower in their wells, the tap tree's resistors), the channel of one
   track a net, the long top-to-gate resistor and the nine MIMs (``layout/bias.py``).

The model
---------

``homstack/model.py`` is a memoryless model of each stage: its output amplitude is
Rapp(g A (1 + a A^2) / (1 + b A^2)), a gain that can expand (a > b) or droop (a < b) before a
Rapp limiter levels it off, and its phase follows Saleh's alpha A^2 / (1 + beta A^2). The
limit vsat is held at or under the largest output that the block simulation reached, so the
model never gives more than the transistors did. The model bench (``benches/model.py``, a
command bench of ``signoff/homstack.toml``) simulates two blocks apart at each corner: the
driver (50 ohm source and pad, inres, driver, interstage, bias) into the stack itself at its
bias with its drain held at vdd, and the stack (with its wells, outnet, pad and 50 ohm load)
driven at its gate. Each block's sweep runs from -25 dBm available to past the OFDM record's
highest peak. The two fits join at the stack gate's voltage, so the interstage is counted
once. The bench then runs the whole amplifier's own stepped transient (pcomp's deck) for the
comparison, and a .noise of the whole amplifier at 3.5 GHz for the output noise floor.

ACLR is the model's: a seeded 100 MHz OFDM record (64-QAM on 3276 subcarriers at 30 kHz,
oversampled 4 times, PAPR 11.7 dB) at 6 dB output back-off from the model's P1dB, through the
cascade, with the output noise floor added; the worse adjacent channel (100 MHz wide at
+/-100 MHz) over the main channel, from a Welch spectrum. It is an estimate: at tt the model's gain runs up to
0.56 dB above the transistors' between 6 and 12 dBm out and up to 0.37 dB below them past
P1dB (the stages join at the fundamental only, doc/design_review.rst R31), and the model has
no memory.

.. include:: datasheet/model.rst

.. figure:: datasheet/model_tt.png

   The model against the transistors at tt: gain and AM-PM against output power. Model from
   the block simulations; transistors from the model bench's own stepped transient.

.. figure:: datasheet/model_worst.png

   The same at the corner where model_agreement is worst.

.. figure:: datasheet/aclr.png

   The model's output spectrum at tt, 100 MHz OFDM at 6 dB back-off from P1dB, the main and
   adjacent channels shaded.
