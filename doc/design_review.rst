Design review
=============

The plan was reviewed before design work by reading the specification, the architecture and the
locked limits; a second reading added R10-R12, and the first whole-amplifier transient added R13.
A review of the whole amplifier at five corners added R14-R21, and a reading of the plan for the
drawn stack R22-R26. R27-R30 come from a review of three changes made during design: the stack
reference held by a cascode replica and a follower, the well junctions in a leaf of their own
beside the drawn stack with the signed extraction, and the generated junction models. Every
finding was worked as a concrete case. The table gives the failing case, its severity, the fix
(or the reason for none), the run or test that covers it, and its state in this tree. Every
part that carries a check is now built, so no row is due. R31 comes from the model bench's
first runs. Figures in the state column come from ``signoff run`` on both configurations with the
stack extracted (the other blocks from their schematics) unless they say otherwise.

Severity: *high* loses a row of the specification at some corner; *medium* hides a failure from
the checks or costs margin; *low* costs time or clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 20 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run or test
     - state
   * - R1
     - op1db and PAE at ss_hot: a 5 nH Q-12 choke drops 0.37 V at the P1dB current, leaving
       P1dB at 11-13 dBm and PAE near 14%
     - high
     - choke chosen by its series resistance (about 2.2 nH) with a shunt MIM to resonate; stack
       width sized for a 0.25 V knee at twice the idle current at ss_hot
     - pcomp at ss_hot and ss_cold (op1db_dbm, pae_pct, psat_dbm)
     - met with the stack extracted: op1db 14.32 dBm and PAE 18.9% at ss_hot, 16.14 dBm and
       25.7% at ss_cold (make datasheet at 864ba72). The 14.5 dBm budget at ss_hot is not met:
       M1-M3 sit at their knees there while M4 keeps about 0.5 V spare, and only a larger C4
       moves swing onto M4, which raises M4's peak at ff_cold_hicap
   * - R2
     - op1db at tt (M4) and ss_cold (M1): node voltages at 0.8/1.6/2.4 V leave M4 0.52 V of Vds
       once the choke drops, and a tree to ground drifts with Vgs over corners
     - high
     - nodes share vdd less the choke drop equally; the vg2-vg4 tree ends in a diode-connected
       replica of a stack device, so the taps carry Vgs
     - idle prints each stack device's Vds at every corner; pcomp prints each device's least Vds
       at P1dB
     - changed: the vg2-vg4 tree now gives M1 the largest dc share (1.03, 0.77, 0.67 and 0.81 V at tt), since M1's knee sets op1db at ss_hot and M4's peak sets vmax at ff_cold_hicap; equal shares are no longer the aim. pcomp prints each device's least Vds at P1dB
   * - R3
     - op1db at ss_cold and vmax at ff_cold: the top device takes what the capacitive divider
       leaves, from 0.25 to about 0.37 of the swing over corners
     - high
     - C2..C4 sized from the devices' Vds amplitudes at P1dB drive in the middle of the corners'
       spread; M4 given the DC Vds its worst share needs
     - pcomp prints vds1_amp_v..vds4_amp_v at every corner
     - open: the largest over the smallest Vds amplitude at P1dB is 1.22 at ss_cold and 1.26 at ff_cold_hicap but 1.55 at tt (M4 0.38 V) and 1.87 at ff_cold, against 1.2. The division is set for vmax at ff_cold_hicap (1.751 V) and op1db at ss_hot
   * - R4
     - op1db and PAE at ss_hot: a driver sharing the stack's bias gives about 0 dB and
       compresses with the stack
     - high
     - the driver has its own bias point (gm/ID 4-5) and at least 6 dB of gain
     - the model bench's driver and stack blocks print both P1dBs
     - fixed: the driver's cascode widened to 360 um, its copy to 1.83 mA, the interstage
       retuned (doc/failures.rst, the driver's margin). The driver's output P1dB at the stack
       gate stands 4.31 dB above the stack's P1dB drive at tt, 3.47 dB at ss_hot, 4.35 dB at
       ss_cold and 5.41-6.50 dB at the fast corners (model bench in ``signoff run`` at cb713e4),
       against the plan's 3 dB; before, 1.67-2.50 dB at tt and the ss corners. Now a project
       row, gate_margin, in driver_stress (R48): 3.06 dB at ss_hot to 6.55 dB at ff_cold with
       the driver and the compensator drawn (``make datasheet`` at b0400a2)
   * - R5
     - model_agreement: a Rapp AM-AM only compresses, so a class-AB stage that expands first is
       fitted 0.6-1.5 dB low
     - high
     - an AM-AM form that can expand, stages joined at the stack gate's voltage
     - a unit test on a curve with +0.5 dB expansion; the model bench at every corner
     - fixed: tests/test_model.py test_fit_matches_p1db (expanding curve 19.119 against
       19.102 dBm, drooping 16.167 against 16.147 dBm); model_agreement 0.02-0.32 dB at the five
       corners and 0.05-0.28 dB at the four crossings
   * - R6
     - every row once the stack is drawn: Magic extracts the wells as fixed capacitors with no
       junction diodes, and LVS cannot see a deep n-well strap
     - high
     - the stack's signed netlist is Magic's C-only extraction with its well capacitors replaced
       by the pw2dn and ps2dn diodes at the drawn areas; fault 3 moved to the p-well to source
       strap, which LVS sees
     - the extracted netlist lists 8 well diodes; fault 3 fails lvs
     - fixed: the signed netlist is Magic's C-only extraction less its well terms (layout/extract.py, doc/extraction.rst); the eight junctions stand once, in circuits/wells.sp at the drawn areas; fault 3 (M4's body strap left out) is caught by lvs in signoff run
   * - R7
     - faults 1 and 2 patched the stack's schematic, which is no longer simulated once the
       layout replaces it
     - medium
     - fault 1 in the bias's stack reference device, fault 2 in the drain choke (outnet)
     - each fault's copy fails its row in a whole signoff run
     - fixed: fault 1 caught by pq and fault 2 by model_op1db in signoff run with the stack extracted
   * - R8
     - vmax during a fast supply edge: out follows vdd through the choke while the gate taps lag
       by the tree's time constant (about 2.9 V drain-gate on M4 after a 10 ns ramp)
     - high
     - each tap bypassed to vdd and gnd in the tree's ratio, so it tracks any edge
     - idle: vmax_ramp_v over 20 ns ramps up and down and over DC sweeps of each supply
     - met: idle runs the 20 ns power-up and ramp-down, a reference 10 ns late, a microsecond with no reference and the dc sweeps of each supply at every corner; vmax_ramp_v is at most 1.894 V (ff_cold, the cascode replica in the bias), judged in signoff run as the project's row vmax_ramp
   * - R9
     - stress into a bare antenna at 2:1 VSWR: M4's Vds reaches about 2.45 V at 100 ohm
     - high
     - ``make vswr`` runs the stress bench at 8 load phases; the datasheet states the VSWR and
       drive that the IP survives
     - the recorded vswr target
     - recorded, unmet: ``make vswr`` (doc/records.rst) gives M4's drain to source over 1.98 V at 2:1 from 0.5 dBm of available drive at ff_cold_hicap at 0 and 45 degrees (2.96 V at 3 dB compression at 45 degrees); the datasheet is not written yet
   * - R10
     - vmax on M4 at fast, cold, 3.465 V with MIM high: larger gate capacitors hold the upper
       sources stiller and give M4 more of the swing, up to 1.97-2.14 V at 3 dB compression
     - high
     - locked corner ff_cold_hicap in both configurations; C2..C4 sized so that M4 holds there
       and the lower devices hold at ff_cold
     - pcomp vmax_v and stress vmax_v at ff_cold_hicap
     - met with the stack extracted: pcomp vmax_v 1.751 V and stress vmax_v 1.805 V at ff_cold_hicap; 32 mismatch samples of each in doc/records.rst (make mismatch)
   * - R11
     - model_agreement and ampm pass with a wrong sign: both were signed with only an upper
       bound, so a pessimistic model or -20 degrees of AM-PM passed
     - medium
     - both are magnitudes; the phase change is wrapped to +/-180 degrees first
     - tests/test_measure.py: test_ampm_is_a_magnitude, test_ampm_wraps_the_change,
       test_p1db_error_both_signs
     - fixed
   * - R12
     - an oscillation inside the amplifier meets every row: K and delta at the ports cannot see a
       loop behind the cascode, and the DFTs read one bin
     - high
     - tone has a quiet window before the tone; gain_db is printed only if the residual at the
       load and at the stack gate is below -50 dBm and not growing
     - tone at every corner (quiet_dbm); tests/test_measure.py: test_quiet_decaying_and_growing
     - in place at every corner: quiet_dbm -127 to -139 dBm with the junctions mended (R14). The planted fault tests/faults/reference_cap_at_drain.patch (the reference loop's 1.8 pF capacitor wired to the reference drain) oscillates at 0.41-0.84 GHz at every corner, 3-5 mV p-p at the load, while the 3.5 GHz gain stays above 15 dB; the quiet window withholds gain_db and the fault fails main in signoff run. K and delta at the ports do not see it
   * - R13
     - main_tt: 3.4 dB in transient at tt, because the bias had not settled 70 ns after a 100 ns
       ramp (time constants of 25-100 ns)
     - high
     - every feed and tap time constant at most 12 ns; supplies ramp in 20 ns; tone prints the
       bias at the end of power-up against the operating point, and drift_db
     - tone at tt: settle_mv, gain_db, drift_db; sp's s21_db against tone's gain_db
     - fixed: settle_mv 0.16 at tt (at most 1.14 at ss_hot), gain_db 21.64 dB; sp s21_db 21.73 dB

   * - R14
     - main at ff_cold_hicap withheld (quiet -48.3 dBm); idle's ramp-down, late reference and dc
       sweeps stopped; tone at ss_hot cost 142 s
     - high
     - the kit's pw2dn and ps2dn with their picoohm series resistance set to zero, generated from
       the kit at build time (design/junctions.py); the sidewall charge in a charge-only diode of
       its own, because ngspice's diode steps the sidewall charge near 0.27 V forward. A planted
       slip that makes the amplifier oscillate shows that the quiet window withholds the gain
     - tone at every corner (quiet_dbm); idle at every corner; the oscillation fault
       (signoff run, faults)
     - fixed for the junctions: quiet_dbm -127 to -139 dBm and main met at all five corners,
       every idle run converges, tone costs 5 s at tt. Of about 410 single slips of value and
       of wiring tried in every block, the only ones that oscillate with the input in place are
       in the stack reference loop; the planted one is caught by main (R12)
   * - R15
     - op1db 10.4 dBm and PAE 12.1% at ff_cold: M1 copied the reference 17% high through DIBL
       and idled on the gm3 null
     - high
     - the reference device held at M1's drain voltage under a cascode replica of M2 gated from
       vg2; the plan's gate connection cannot work, so a low-Vt follower drives the reference
       gate from the cascode top
     - pcomp at all five corners: op1db_dbm >= 13 (budget 14.5), pae_pct >= 15 (budget 18)
     - fixed: op1db 13.86-17.11 dBm and PAE 20.8-30.4% at the five corners; the op1db budget is
       missed at ss_hot only (R1)
   * - R16
     - stack_vmax once drawn: 1.95 V at ff_cold_hicap on the schematic, 30 mV under the limit
     - high
     - C2..C4 and the dc split re-balanced for <= 1.85 V at ff_cold_hicap, first on the
       schematic, then on the extraction
     - stress and pcomp vmax_v at ff_cold_hicap, schematic and extracted
     - fixed: the first extraction gave 2.083 V (smaller drawn wells, 106 fF of finger straps
       from drain to source); with C3 15 um and C4 9.5 um stress gives 1.805 V and pcomp
       1.751 V at ff_cold_hicap on the extraction, with the MIM plates counted once (R30)
   * - R17
     - lvs of the drawn stack: Magic extracts no pw2dn, so the schematic's junction diodes have
       no counterpart
     - high
     - the junctions in a schematic-only leaf, circuits/wells.sp, at the drawn areas, with
       n1-n3 as stack ports labelled on metal
     - signoff run on signoff/stack.toml: drc and lvs pass
     - fixed: lvs refused the diodes on one drawn device; drc, lvs and pex pass on the stack
   * - R18
     - a bench measures with another tree's code after ``pip install -e .`` in a clone
     - medium
     - the project is never installed; every post runs with PYTHONPATH set to the project's
       root, and pytest puts the root on its path
     - tests/test_imports.py runs each post's own command against a decoy homstack on the path
     - fixed
   * - R19
     - op1db and PAE at ss_hot referred to an unsettled first step (drift 0.18 dB)
     - medium
     - the first step lasts three times as long as the others
     - pcomp's step_drift_db <= 0.05 dB at every corner
     - fixed: step_drift_db 0.011-0.024 dB at the five corners
   * - R20
     - fault 1's patch claimed that both supplies draw far more
     - low
     - the comment says that the stack draws more from vdd and the driver barely moves
     - read
     - fixed
   * - R21
     - (read and kept) the gate-to-drain MIMs on the upper gates and the driver's well fed
       through 5.2 kilohm
     - low
     - kept; without the MIMs K falls below zero at ss_hot and ss_cold
     - sp k_min at every corner
     - kept: k_min 195-324 at the five corners
   * - R22
     - every post that probes the stack, once extracted: devices renumbered, n1-n3 moved
     - high
     - posts find the stack's devices by their drain and source nets and check that every net
       they probe exists (homstack/netlist.py)
     - tests/test_netlist.py on tests/cases/renumbered.sp (per-finger devices, n1-n3 as ports)
     - fixed for tone, pcomp, idle, stress and the vswr record
   * - R23
     - the extracted wells counted twice beside the junction diodes (about 0.31 pF more on each
       of n1-n3 and out)
     - high
     - the signed netlist subtracts Magic's well terms per net and net pair from the drawn areas
       and stops on a negative capacitor; shown first on one device
     - signoff run on signoff/stack.toml (pex); the per-net tables in doc/extraction.rst
     - fixed: well terms from the drawn areas, the p-well term measured (R29), the MIM plates
       counted once (R30); pex keeps 708.6 of Magic's 1411.8 fF
   * - R24
     - CI time and lvs on the drawn stack: one device a finger (about 610 MOS); MIM arrays
       against single plates
     - medium
     - fingers folded into xm1-xm4; every MIM drawn as one plate
     - CI time; folded against per-finger in doc/extraction.rst
     - fixed: stress costs 8 s folded against 180 s per finger and differs by 24-31 mV; the
       whole of .ci/run takes under a minute of wall time on 8 cores
   * - R25
     - fault 2 passes at the ff corners, where the driver has 9-10 dB of room
     - medium
     - the patched copy run through pcomp at both ff corners first; a tenth if a quarter is not
       clearly caught
     - the whole signoff run: fault 2 fails model_op1db
     - fixed: pcomp of the patched copy gives op1db 10.02 dBm at ff_cold and 11.06 dBm at
       ff_cold_hicap (7.81 at tt, 5.25 at ss_hot), so the quarter is kept; the model gives
       10.72 dBm at ff_cold_hicap, and the whole run catches the fault
   * - R26
     - model_agreement after a droop, and aclr: Rapp times (1 + a A^2) cannot level off
     - high
     - y = Rapp(g A (1 + a A^2) / (1 + b A^2)) with Saleh's AM-PM, each sweep up to the OFDM
       record's highest peak
     - tests on synthetic droop-then-plateau and expand-then-compress curves
     - fixed: tests/test_model.py test_fit_matches_p1db and
       test_fit_never_exceeds_largest_output (20 dB past the last step);
       tests/test_model_bench.py test_a_record_past_the_sweep_fails; the OFDM record's
       highest input peak lies at -4.4 to -0.7 dBm against the driver block's +8 dBm top
   * - R27
     - the reference never arrives: the stack idles at 228 mW at tt and 364 mW at ff_cold, with
       vbs stored at about 1.1 V
     - high
     - res_high_po (w 0.69, l 100: 47.6 kilohm at tt, 40-55 kilohm at the five corners) from the cascode top to vbs, a dc path that needs no reference
     - idle at every corner: p_noref_mw after a microsecond with no reference, and its terminal
       pairs in vmax_ramp_v
     - fixed: p_noref_mw 2.3-3.9 mW at the five corners; pq 52.49 mW at tt
   * - R28
     - at ff, 85 C and 3.465 V the cascode replica leaves saturation (89 mV under its Vdsat) and
       M1 copies the reference 6% high; xp1 keeps only 85-90 mV at ss, -40 C and 1.71 V
     - low
     - re-centre the cascode top, or state the spread
     - pcomp at that crossing (op1db 15.45 dBm, PAE 23.7%, vmax 1.68 V, read by the review)
     - stated in bias.sp's comment; not re-centred, since no row moves
   * - R29
     - a layout edit on out alone was taken as p-well term and added to n1-n3 (13 mV optimistic
       on stack_vmax with 30 fF on out)
     - low
     - each p-well's term measured: extract.py runs Magic a second time on a copy of the GDS
       with each p-well's taps cut loose and takes the difference, and stops when it differs
       from the n3-less-out estimate by more than 1 fF. The finding's model (every shape over
       the p-well subtracted) does not match Magic, whose term comes from shapes of the p-well's
       own net through its fringe bookkeeping (doc/extraction.rst)
     - tests/test_extract.py: test_wiring_on_out_leaves_n1_to_n3,
       test_estimate_off_by_more_than_a_femtofarad_fails, and garbled or missing inputs
     - fixed: terms -7.72, -7.74 and -7.74 fF on n1-n3; a 15 um longer drain exit on out now
       stops make netlist instead of moving n1-n3
   * - R30
     - the signed netlist kept Magic's metal 4 to metal 3 coupling inside each MIM, which the
       kit's MIM model already holds: C2..C4 overstated by 4.5-5%
     - low
     - extract.py takes out each MIM's metal 4 over its bottom plate and the plate edge's fringe
       as Magic computes them, from the drawn w and l
     - tests/test_extract.py: test_mim_terms_as_magic (four lone MIMs within 0.01 fF of Magic);
       signoff run on signoff/stack.toml (pex)
     - fixed: 150.2 fF taken out; pex passes with 50.2% of Magic's capacitance kept, close to
       its half rule, so a larger C2 may need a 'tool:' row; stack_vmax at ff_cold_hicap fell
       by about 37 mV and op1db at ss_hot by 0.09 dB
   * - R31
     - model_agreement loses margin at the seam: the blocks join at the stack gate's
       fundamental, but in the whole amplifier the gate also carries the driver's second
       harmonic at -15 to -30 dBc, which the stack block's 1 ohm gate source holds to -45 to
       -58 dBc; at ff_cold the stack block expands up to 0.38 dB more, then compresses up to
       0.32 dB harder, than the stack inside the amplifier
     - medium
     - none: a cascade of memoryless stages carries only the fundamental. The driver block's
       load is the stack itself at its bias with its drain held at vdd, so the gate amplitude
       at the seam is within 0.12-0.31 dB and 2-5 degrees of the whole amplifier's, and the
       gate's dc under drive within 0.4 mV in both blocks
     - the model bench prints the seam (gate amplitude, phase and dc, driver block against the
       whole amplifier, each step) and each block's bias at its top step against its operating
       point
     - accepted: model_agreement 0.02-0.32 dB at the five corners against 0.5 dB; at tt the model's
       gain runs up to 0.56 dB above the transistors' between 6 and 12 dBm out and up to
       0.37 dB below past P1dB (make datasheet), which makes its ACLR figure an estimate

Lesser findings, handled in the plan: a power step of 20 periods settles only 94% against a 2 ns
bias time constant (steps now last at least 40 periods and 5 time constants, and the drift
between windows is printed); \|delta\| cannot be held below 0.9 at 0.1 GHz, where both ports
reflect almost fully (the specification's bound of 1 is kept and the margin printed); a few ohms
in series with a gate capacitor damp nothing at 12 GHz (shunt damping and the feed resistors are
used instead).

The review of the three changes found the following sound, by the runs it names: the split
junction equals the kit's (with rs = 0) in small-signal capacitance from -6 to +0.65 V at three
corners and in current apart from a 1 pS gmin; the reference loop has 67-78 degrees of phase
margin at five corners and five crossings; the operating point with the reference present is
unique from four starting guesses; and every junction of the wells leaf is on the right nets at
the drawn areas. That margin was read with one cut, which leaves the local loop closed; the
loop bench (R32, R38) cuts each loop in its own copy and finds the local loop's 53.4-56.5
degrees the smallest.

Review of the signed amplifier
------------------------------

A review of the signed amplifier (both configurations SIGNOFF PASS at five corners) read the
circuits, benches, configurations and docs and ran the whole amplifier independently of the
project's benches; a second reading checked the plan for linearity, the loop bench and the
drawing of the driver and bias against the netlists and the rule decks. R32-R38 are handled
here; R39-R41 concerned the drawing of the driver and bias, which had not started then, and
stood in the plan (their state is in the last section). R42-R43 come from the change that added the compensator, and R44 from the runs
that sized it. Figures in the state column come from ``signoff run`` on both configurations
at commit 864ba72 (``make datasheet``) unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 20 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run or test
     - state
   * - R32
     - the stack reference loop (xnr, the cascode replica xnc, the follower xnf, cc and rtv)
       is a feedback amplifier with no stability figure; only tone's quiet window would see it
       oscillate
     - medium
     - bench ``loop``: Tian probes at xnr's gate, the follower's gate and xnc's gate, each in
       its own copy of the netlist, the whole amplifier at its operating point around it; each
       loop's phase margin, unity-gain frequency and gain margin printed, pm_deg the smallest;
       the oscillation fault listed for bias_loop_pm too
     - loop at five corners (bias_loop_pm >= 45 degrees); tests/test_loop.py; ``make
       reference-step`` (a kick into the cascode top against the smallest margin)
     - met: 50.0-53.1 degrees at the five corners, always the local loop's (the main loop's
       57-63, unity gain 0.74-1.23 GHz); the stack loop's \|T\| peaks at -50 to -54 dB. The
       plan's goal of 60 degrees is not reached. The kick overshoots 18.4% at tt and 18.5% at
       ss_hot, as a two-pole loop with that margin does. The oscillation fault reads -12 to -29
       degrees (on the schematic before the compensator) and fails bias_loop_pm as well as main
   * - R33
     - bias.sp called xrtv (res_high_po w 0.69 l 100) 100 kilohm carrying about 5 uA
     - low
     - the comment states what is simulated; the resistor is not resized, since no row needs
       100 kilohm
     - an operating point with a 0 V probe in series at each corner, read against the comment;
       idle's p_noref_mw
     - fixed: 47.6 kilohm and 11.1 uA at tt, 40-55 kilohm and 9.7-13.0 uA at the five corners
   * - R34
     - ``make tt`` left out stress (stack configuration) and the model bench
     - low
     - ``make tt`` reads the benches of every configuration in signoff/ and runs each at the
       corner
     - ``make tt`` on a fresh clone
     - fixed: tone, sp, pcomp, idle, model, loop and stress, every row's figure printed
   * - R35
     - the driver's stress into a mismatched antenna was unrated: ``make vswr`` drove the stack
       alone
     - medium
     - ``make vswr`` drives the whole amplifier, driver and bias included, from its 50 ohm
       source through the pad, 17 drive levels, every MOS of the netlist; the worst device and
       pair at each drive and phase, and the first drive past 1.98 V
     - ``make vswr`` (doc/records.rst); tests/test_vswr.py
     - fixed: the datasheet's ratings name the device that limits each case
   * - R36
     - fault 1 and the oscillation fault patch circuits/bias.sp, which stops reaching the run
       once the bias is drawn
     - medium
     - fault 1 moves to inres, which stays schematic: the input dc block written 3.0 um wide
       instead of 30, caught by s11. The oscillation fault stays on the bias while it is
       schematic; once it is drawn it becomes one patch to the schematic and the layout script
       (R40)
     - the whole ``signoff run``: faults 4 of 4 caught in homstack.toml
     - fixed: s11 -0.46 to -0.94 dB on the patched copy at the five corners. With the bias
       drawn, the oscillation fault stays one patch to circuits/bias.sp: ``layout/bias.py``
       reads its nets from the schematic, and the fault's build (``make
       build/netlist/bias.spice``) redraws and extracts the bias; caught by main and by
       bias_loop_pm (-4.0 to -19.2 degrees) on the patched drawn bias (R40)
   * - R37
     - a PMOS capacitor on the stack gate with source, drain and well on vdrv sees 1.91 V at
       tt and about 2 V at ff
     - high
     - the waveforms showed that the stack gate's capacitance falls with drive, so the
       compensator is an nfet_01v8 capacitor (950 um, l 0.5) whose source and drain sit on a
       bypassed tap about 0.3 V under the gate's dc: vbs less an lvt follower's Vgs (tracking
       the threshold), lifted by a divider from vdrv (circuits/compensator.sp). Its largest
       pair is the follower's drain to source, about 1.57 V at idle at the fast corners
     - pcomp vmax_v, idle vmax_ramp_v (both count the compensator's two devices), tone's
       settle_mv for the tap
     - fixed: vmax 1.76-1.90 V (the driver's cascode at tt is the largest) and vmax_ramp
       1.75-1.89 V at the five corners
   * - R38
     - a single cut at the follower's gate leaves the main loop closed through cc and rtv
     - medium
     - a probe at each of three gates, each in its own copy; the smallest margin is the row
     - loop at five corners; the oscillation fault: a cut at xnr's gate alone reads 16-36
       degrees on the oscillating circuit, the follower's cut -12 to -29
     - fixed
   * - R42
     - the compensator's follower loads vbs, inside the reference loop, and its tap rides on vbs
     - medium
     - the loop bench simulates the compensator with the rest of the amplifier
     - loop at five corners
     - checked: the smallest margin moved from 53.4-56.5 to 50.0-53.1 degrees, most of it from
       the follower's width (1000 um), which halves the corner spread of the compensator's bias
   * - R43
     - AM-PM over the ranges that the locked corners leave out: the compensator's tap moves
       with vdrv (about 10 mV over 1.71-1.89 V) and with the lvt threshold
     - low
     - none in the circuit: ampm is a stretch row and gates nothing
     - ``make crossings``
     - ampm 1.7-7.5 degrees and aclr -31.3 to -32.4 dBc at the four crossings (met at all)
   * - R44
     - idle's dc sweep of one supply with the other at its top: at its last points, with both
       supplies at their tops, it sits with vbs at 1.85-1.88 V, the cascode top t near 0.04 V
       and 0.25-0.37 A in the stack, where the operating point has vbs at 0.74 V (ff_cold); M4's
       gate to source there read 1.65 V, or 2.0-2.9 V after small changes of the compensator's
       width or the interstage, so vmax_ramp's reading moves with sizes that do not bear on it.
       The state was already there before the compensator (idle at 111db22, ff_cold)
     - medium
     - none yet. An op from a guess at that state converges to the operating point, a
       transient started from it returns to the operating point within 2.4 us, and a 2 us vdd
       ramp with vdrv and the reference up ends on the operating point (scratch runs at
       ff_cold), so the sweep follows an equilibrium that the amplifier does not stay in. The
       dc sweeps are to become slow transient ramps of each supply with the other at zero and
       at its top
     - idle at every corner (vmax_ramp_v); signoff/pending lists the row
     - fixed by R46: the dc sweeps are gone; edges ramps each supply over 2 us and starts one
       run from that state, and every run ends at the operating point (startup)

The core drawn, each block signed on its own
--------------------------------------------

R45-R50 come from a review of the linear and stable amplifier and of the plan for drawing the
rest of the core; R39-R41 stood in the plan from the review before. The driver, the
compensator and the bias are now drawn and extracted beside the stack, each with its own
configuration of kind analog (signoff/driver.toml, compensator.toml, bias.toml). Figures in
the state column come from ``make datasheet`` at commit db1056a (every configuration's
``signoff run``, the four core blocks extracted, the other blocks from their schematics)
unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 20 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run or test
     - state
   * - R39
     - a drawn block's signed netlist keeps under half of Magic's capacitance, and signoff
       refuses it for every bench that simulates the block
     - high
     - each block's share worked out from its sizes before drawing (doc/extraction.rst): the
       compensator about 47% with its bypass's plate terms taken out, about 73% with them kept;
       the driver about 56% and 64%. ``layout/extract.py --keep-plates`` keeps the plate terms
       of the bypass MIMs (xctap, xcvcas) and prints which it kept; the deep n-wells are drawn
       at their own device's size; the stack's C2..C4 unchanged
     - pex in ``signoff run`` of every configuration; ``tests/test_extract.py``
     - fixed for the driver (68.6% kept), the compensator (75.7%) and the bias (87.5%, about
       82% estimated before drawing; 72.4% even with the bypasses' plate terms taken out); the
       stack keeps 50.2%
   * - R40
     - a fault patched into a drawn block's layout script alone makes the signed netlist
       differ from the schematic
     - medium
     - belongs to the bias's drawing, where the oscillation fault lives: one patch to
       circuits/bias.sp and layout/bias.py alike
     - the whole signoff run: homstack.toml's faults, 4 of 4 caught, none an error
     - fixed: ``layout/bias.py`` reads every size and net from circuits/bias.sp (each
       terminal reaches the channel track of its schematic net), so the oscillation fault is
       one patch to the schematic and its build remakes the GDS and the signed netlist; it is
       listed for main and for bias_loop_pm and caught by both. The layout faults (the stack's
       and the driver's body straps, the compensator's tap via, the bias's mirror-row taps)
       patch only their layout scripts and are caught by lvs, which compares the patched GDS
       with the schematic
   * - R41
     - a block configuration simulates another drawn block from its schematic
     - medium
     - every configuration lists every drawn cell its decks simulate, with its layout and its
       signed netlist (stack.toml lists the compensator and the bias that stress simulates;
       driver, compensator and bias list all four blocks); blocks that stay schematic (coil,
       inres, interstage, outnet, the well leaves) are included by the decks, and the command benches' deck writer drops exactly the cells that
       $SIGNOFF_NETLIST defines
     - ``signoff run`` of every configuration: the block configurations' benches run on
       "Extracted netlists"; ``tests/test_bench.py``
     - fixed
   * - R45
     - the driver past the amplifier's 3 dB compression: its cascode passed 1.98 V from drain
       to source (2.04 V at tt, 2.20 V at ff_cold on the schematics)
     - high
     - the cascode's gate fed from vdrv through 5.2 kilohm with one 1.2 pF bypass to ground
       (24.5 x 24.5 um in the driver); the bias's divider and its 2.9 pF to vdrv go
       (doc/failures.rst gives the window)
     - driver_stress at five corners (driver_vmax, locked)
     - fixed: driver_vmax 1.70-1.89 V at the five corners, compensator_vmax
       1.68-1.82 V on the drawn blocks
   * - R46
     - idle's dc sweeps ended in a state the amplifier does not stay in, and vmax_ramp read it
     - medium
     - the supply edges as transients in a bench of their own, edges: both supplies up and
       down in either order, 2 us ramps of each supply with the other at zero and at its top,
       the reference late and missing, a start from the high-current state; idle keeps pq, the
       operating point, the settling figures and pq_mismatch's samples
     - edges at five corners (vmax_ramp, bias_vmax, startup); ``tests/test_edges.py``
     - fixed: vmax_ramp 1.77-1.91 V; bias_vmax 1.77-1.91 V on the drawn bias; the project's pending row is gone
   * - R47
     - under a wideband signal the lower and upper distortion differ by up to 7 dB
     - medium
     - none in this step: it belongs to the next linearity work (the baseband impedance at
       vbs, vg2-4, vbd and vdd from 10 to 300 MHz, and a two-tone bench with its spacing swept)
     - not built
     - open, for the next linearity work
   * - R48
     - the fix for R45 trades the driver's margin at the stack gate (R4) away, and the window
       found on the schematics moves once the driver and the compensator are drawn
     - high
     - gate_margin, a project row at 3 dB in driver.toml, printed by driver_stress beside
       vmax_v; on the drawn blocks the margin at ss_hot fell from 3.21 to 2.73 dB (their wiring
       cost 0.5 dB of the driver's output P1dB at the gate); the interstage coil 1.02 nH (from
       1.06) and its damping 270 ohm found the window again, the bypass, the driver copy and
       the series block being weaker levers (doc/failures.rst)
     - driver_stress at five corners (gate_margin); pcomp's ampm_excursion_deg
     - fixed, thin: gate_margin 3.06 dB at ss_hot, 4.16-6.55 dB elsewhere; pcomp's phase excursion 7.92 degrees at ff_cold against
       its 8
   * - R49
     - a bench that simulates a block that signoff extracts itself, one device a finger, runs
       about 24 times slower
     - high
     - every drawn block goes through the project's folded extraction (``layout/extract.py``,
       one script for the four blocks), listed as ``extracted`` in every configuration
     - ``signoff run`` of every configuration; CI's time
     - fixed: pex passes on every configuration and every bench runs on the folded netlists;
       edges takes about 52 s of CPU at tt, driver_stress about 37 s (README's table)
   * - R50
     - a supply edge or a late reference that ends in the second operating point passes
     - high
     - locked row startup: the supply power over a settled window at the end of every edges run
       that ends with everything up, and of a run started from the high-current state, against
       the operating point's; the bias nodes printed beside theirs
     - edges at five corners (startup)
     - fixed: startup 0.0000-0.0054% at the five corners
   * - R51
     - op1db, pae and AM-PM, read against pcomp's -25 dBm step, compressed at the fast corners,
       pass as small-signal figures
     - low
     - README and datasheet name the -25 dBm reference and main's offset from s21
     - datasheet rows main, s21
     - fixed
