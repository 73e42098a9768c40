Design review
=============

The plan was reviewed before design work by reading the specification, the architecture and the
locked limits; a second reading added R10-R12, and the first whole-amplifier transient added R13.
Every finding below was worked as a concrete case. The table gives the failing case, its
severity, the fix (or the reason for none), the run or test that covers it, and its state in this
tree. "Due" means the part that carries the check is not built yet; the row stands in
signoff/pending until it is.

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
     - met at ss_hot and ss_cold on the schematic: op1db 14.4 dBm and PAE 22.6% at ss_hot, 16.3 dBm and 31.3% at ss_cold; op1db is open at ff_cold (10.4 dBm, an early gain droop, doc/failures.rst)
   * - R2
     - op1db at tt (M4) and ss_cold (M1): node voltages at 0.8/1.6/2.4 V leave M4 0.52 V of Vds
       once the choke drops, and a tree to ground drifts with Vgs over corners
     - high
     - nodes share vdd less the choke drop equally; the vg2-vg4 tree ends in a diode-connected
       replica of a stack device, so the taps carry Vgs
     - idle prints each stack device's Vds at every corner; pcomp prints each device's least Vds
       at P1dB
     - partly: idle prints each Vds (0.86, 0.80, 0.80, 0.81 V at tt, a 64 mV spread against the 40 mV target); pcomp prints the least Vds at P1dB
   * - R3
     - op1db at ss_cold and vmax at ff_cold: the top device takes what the capacitive divider
       leaves, from 0.25 to about 0.37 of the swing over corners
     - high
     - C2..C4 sized from the devices' Vds amplitudes at P1dB drive in the middle of the corners'
       spread; M4 given the DC Vds its worst share needs
     - pcomp prints vds1_amp_v..vds4_amp_v at every corner
     - open: largest over smallest Vds amplitude is 1.05 at tt but up to 1.4 at ff_cold_hicap; vmax still met (1.88 V)
   * - R4
     - op1db and PAE at ss_hot: a driver sharing the stack's bias gives about 0 dB and
       compresses with the stack
     - high
     - the driver has its own bias point (gm/ID 4-5) and at least 6 dB of gain
     - the model bench's driver and stack blocks print both P1dBs
     - due with the model
   * - R5
     - model_agreement: a Rapp AM-AM only compresses, so a class-AB stage that expands first is
       fitted 0.6-1.5 dB low
     - high
     - an AM-AM form that can expand, stages joined at the stack gate's voltage
     - a unit test on a curve with +0.5 dB expansion; the model bench at every corner
     - due with the model
   * - R6
     - every row once the stack is drawn: Magic extracts the wells as fixed capacitors with no
       junction diodes, and LVS cannot see a deep n-well strap
     - high
     - the stack's signed netlist is Magic's C-only extraction with its well capacitors replaced
       by the pw2dn and ps2dn diodes at the drawn areas; fault 3 moved to the p-well to source
       strap, which LVS sees
     - the extracted netlist lists 8 well diodes; fault 3 fails lvs
     - due with the layout
   * - R7
     - faults 1 and 2 patched the stack's schematic, which is no longer simulated once the
       layout replaces it
     - medium
     - fault 1 in the bias's stack reference device, fault 2 in the drain choke (outnet)
     - each fault's copy fails its row in a whole signoff run
     - fault 1 fixed: its copy gives about 250 mW and fails pq in signoff run; fault 2 due with the model
   * - R8
     - vmax during a fast supply edge: out follows vdd through the choke while the gate taps lag
       by the tree's time constant (about 2.9 V drain-gate on M4 after a 10 ns ramp)
     - high
     - each tap bypassed to vdd and gnd in the tree's ratio, so it tracks any edge
     - idle: vmax_ramp_v over 20 ns ramps up and down and over DC sweeps of each supply
     - partly: taps bypassed in the tree's ratio; idle covers the 20 ns power-up (vmax_ramp_v 1.46 V at tt); ramp-down, late reference and dc sweeps do not converge yet (pending)
   * - R9
     - stress into a bare antenna at 2:1 VSWR: M4's Vds reaches about 2.45 V at 100 ohm
     - high
     - ``make vswr`` runs the stress bench at 8 load phases; the datasheet states the VSWR and
       drive that the IP survives
     - the recorded vswr target
     - due (listed as vswr)
   * - R10
     - vmax on M4 at fast, cold, 3.465 V with MIM high: larger gate capacitors hold the upper
       sources stiller and give M4 more of the swing, up to 1.97-2.14 V at 3 dB compression
     - high
     - locked corner ff_cold_hicap in both configurations; C2..C4 sized so that M4 holds there
       and the lower devices hold at ff_cold
     - pcomp vmax_v and stress vmax_v at ff_cold_hicap
     - met on the schematic: pcomp vmax_v 1.88 V and stress vmax_v 1.95 V at ff_cold_hicap; vswr due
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
     - in place at every corner. It withheld the gain at ss_hot, where a 2.5 GHz ringing of -35 dBm was traced to the kit's pw2dn model in the trapezoidal transient and removed by feeding the driver's deep n-well through a resistor; it still withholds it at ff_cold_hicap (-48.3 dBm), so main is open
   * - R13
     - main_tt: 3.4 dB in transient at tt, because the bias had not settled 70 ns after a 100 ns
       ramp (time constants of 25-100 ns)
     - high
     - every feed and tap time constant at most 12 ns; supplies ramp in 20 ns; tone prints the
       bias at the end of power-up against the operating point, and drift_db
     - tone at tt: settle_mv, gain_db, drift_db; sp's s21_db against tone's gain_db
     - fixed: settle_mv 5.1 at tt, gain_db 20.95 dB with drift_db 0.026 dB; sp s21_db 21.14 dB

Lesser findings, handled in the plan: a power step of 20 periods settles only 94% against a 2 ns
bias time constant (steps now last at least 40 periods and 5 time constants, and the drift
between windows is printed); |delta| cannot be held below 0.9 at 0.1 GHz, where both ports
reflect almost fully (the specification's bound of 1 is kept and the margin printed); a few ohms
in series with a gate capacitor damp nothing at 12 GHz (shunt damping and the feed resistors are
used instead).

Two changes to the architecture have not yet had a review of their own: a small MIM from each
upper stack gate to its drain, added to cancel a negative output resistance, and the driver
cascode's deep n-well fed from its drain through 5.2 kilohm instead of tied to it
(doc/failures.rst gives the cause of each).
