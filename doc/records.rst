Records outside CI
==================

Three make targets run the amplifier's benches where CI does not: at the crossings of the
specification's ranges that the locked corners leave out, over 32 mismatch samples at the two
fast corners, and with the stack into a 2:1 VSWR load. Each target reruns everything that it
records and rewrites its own results below, headed by the make target, the commit and the
date of the run and by the netlist that was simulated (the schematic, or the extracted stack
once it is drawn). A run that fails is recorded as failed, with what signoff printed.

.. code-block:: sh

   make crossings   # 20 runs, about 10 s of wall time on 8 cores
   make mismatch    # 132 runs, about 2 minutes
   make vswr        # 18 runs, about 15 s

The runs land in ``build/signoff/crossings``, ``build/signoff/vswr``,
``build/signoff/homstack.sim.pcomp`` and ``build/signoff/stack.sim.stress``, one folder a run
with its deck, log and post printout.

Crossings
---------

``make crossings`` writes ``build/crossings/crossings.toml`` from ``signoff/homstack.toml``
and ``signoff/stack.toml`` (the same cells, decks, posts and limits) with the crossings below
as its corners, and runs its spec check. R and C are low at both hot crossings, so
``ff_hot_low`` differs from ``ff_cold`` only in temperature and supplies.

============  =======  =====  ======  ======  =======
crossing      process  vdd    vdrv    temp    R and C
============  =======  =====  ======  ======  =======
ss_rclow_hot  ss       3.135  1.71    85 C    low
ff_hot_low    ff       3.135  1.71    85 C    low
tt_cold       tt       3.3    1.8     -40 C   nominal
tt_hot        tt       3.3    1.8     85 C    nominal
============  =======  =====  ======  ======  =======

Every locked row runs at every crossing, with three exceptions: ``main_tt`` (``main`` holds
the same figure), ``pq_mismatch`` (mismatch is the next record's) and the model rows, whose
bench is not built. The specification states ``pq`` at typical only; it is shown everywhere.
``vmax_ramp`` is the architecture's budget for idle's supply ramps, late reference and dc
supply sweeps, not a row of the specification. Each value is read from its run's own
printout; the last column is signoff's verdict on the row over all four crossings.

.. crossings results begin

Made by ``make crossings`` at commit 646faf4, 2026-12-22 23:41 UTC, from the schematic netlists; signoff exited with 1.

=============  ====================  =========  ============  ==========  ========  =======  =======
row            figure                limit      ss_rclow_hot  ff_hot_low  tt_cold   tt_hot   signoff
=============  ====================  =========  ============  ==========  ========  =======  =======
main           ``tone.gain_db``      >= 15 dB   14.56         18.318      23.275    19.509   fail
s21            ``sp.s21_db``         >= 15 dB   14.5141       18.333      23.4121   19.4991  fail
op1db          ``pcomp.op1db_dbm``   >= 13 dBm  13.6831       14.3054     16.7548   15.4843  pass
pae            ``pcomp.pae_pct``     >= 15 %    19.4184       22.5481     31.8811   25.3693  pass
vmax           ``pcomp.vmax_v``      <= 1.98 V  no value      1.5336      1.6913    1.6566   fail
s11            ``sp.s11_max_db``     <= -8 dB   -19.7201      -19.9532    -17.6708  -16.712  pass
rollett_k      ``sp.k_min``          >= 1       531.172       687.464     272.653   337.207  pass
rollett_delta  ``sp.delta_max``      <= 1       0.9809        0.9808      0.9784    0.9789   pass
pq             ``idle.pq_mw``        <= 180 mW  44.523        48.501      49.012    51.787   pass
ampm           ``pcomp.ampm_deg``    <= 8 deg   24.7093       19.775      21.3228   22.4102  stretch
stack_vmax     ``stress.vmax_v``     <= 1.98 V  1.7882        1.7158      1.6894    1.8132   pass
vmax_ramp      ``idle.vmax_ramp_v``  <= 1.98 V  1.7054        1.7054      1.7977    1.796    pass
=============  ====================  =========  ============  ==========  ========  =======  =======

What signoff reported for each row that failed:

- main: 14.56 dB (at least 15) at ss_rclow_hot; 4 values from 14.56 to 23.275, 1 outside
- s21: 14.5141 dB (at least 15) at ss_rclow_hot; 4 values from 14.514 to 23.412, 1 outside
- vmax: 1 of 4 runs gave no value: at ss_rclow_hot, no line 'vmax_v = number' was printed (only: step_drift_db, gain_db, psat_dbm, op1db_dbm, pae_pct, ampm_deg, vds1_amp_v, vds2_amp_v and 6 more); see build/signoff/crossings/spec/pcomp/ss_rclow_hot/run.log

Not run, since their bench is not built: model_agreement, model_op1db, aclr.

.. crossings results end

Mismatch at the fast corners
----------------------------

``make mismatch`` runs ``signoff sim`` on pcomp (``signoff/homstack.toml``) and stress
(``signoff/stack.toml``) at ``ff_cold_hicap`` and ``ff_cold``, each with 32 fixed-seed
mismatch samples, and reads every sample's printout. Sigma is the sample standard deviation.
The pcomp amplitudes ``vds1_amp_v`` to ``vds4_amp_v`` are the stack's drain-source swings at
the output 1 dB compression point.

.. mismatch results begin

Made by ``make mismatch`` at commit 646faf4, 2026-12-22 23:42 UTC, 32 fixed-seed samples a corner, from the schematic netlists.

======  =============  ==============  ================  ======  ======  =======  =======
bench   corner         figure          without mismatch  min     max     sigma    samples
======  =============  ==============  ================  ======  ======  =======  =======
pcomp   ff_cold_hicap  ``vmax_v``      1.8812            1.844   1.888   0.013    32
pcomp   ff_cold_hicap  ``op1db_dbm``   15.5964           13.37   17.09   0.967    32
pcomp   ff_cold_hicap  ``vds1_amp_v``  0.3926            0.3206  0.4611  0.0368   32
pcomp   ff_cold_hicap  ``vds2_amp_v``  0.4583            0.3547  0.5503  0.0525   32
pcomp   ff_cold_hicap  ``vds3_amp_v``  0.5508            0.4244  0.6495  0.0595   32
pcomp   ff_cold_hicap  ``vds4_amp_v``  0.5598            0.4325  0.6556  0.0586   32
pcomp   ff_cold        ``vmax_v``      1.6363            1.614   1.657   0.0103   32
pcomp   ff_cold        ``op1db_dbm``   12.19             9.872   15.51   1.7      32
pcomp   ff_cold        ``vds1_amp_v``  0.3232            0.2631  0.4383  0.0516   32
pcomp   ff_cold        ``vds2_amp_v``  0.367             0.2887  0.5263  0.0715   32
pcomp   ff_cold        ``vds3_amp_v``  0.3573            0.2694  0.5335  0.0798   32
pcomp   ff_cold        ``vds4_amp_v``  0.2909            0.2138  0.4456  0.0694   32
stress  ff_cold_hicap  ``vmax_v``      1.9498            1.901   1.954   0.0204   32
stress  ff_cold        ``vmax_v``      1.7028            1.699   1.715   0.00367  32
======  =============  ==============  ================  ======  ======  =======  =======

.. mismatch results end

Stack into a 2:1 VSWR
---------------------

``make vswr`` copies ``benches/stress.sp`` (the stack with its interstage, output network
and pad, driven from 50 ohm) into ``build/vswr/``, once into the matched 50 ohm load and once
for each of 8 phases of the load 50 (1 + G) / (1 - G) with \|G\| = 1/3. The load is a
narrowband stand-in that holds at 3.5 GHz only: a resistor with a series inductor at the
inductive phases, and a resistor with a parallel capacitor at the capacitive ones (a series
capacitor would leave the output without a dc path). The harmonics see other impedances
than a real antenna would. The drive rises from -10 dBm available in 16 steps of 1.5 dB.

The third column is the largest terminal-pair voltage of the four stack devices up to the
load's own 3 dB compression, the figure that ``stack_vmax`` judges into 50 ohm. The fourth
covers the whole sweep, where overdrive puts M1's gate-source pair ahead at the lower-impedance
phases. The last is the first drive step at which any pair reaches 1.98 V, so it is good to
1.5 dB.

.. vswr results begin

Made by ``make vswr`` at commit 646faf4, 2026-12-22 23:42 UTC, from the schematic netlist of the stack; signoff exited with 1. The sweep runs from -10 to 12.5 dBm available drive in 1.5 dB steps.

=============  ===========  ===========  ============================  =====================  =====================
corner         phase (deg)  load (ohm)   vmax to 3 dB compression (V)  vmax, whole sweep (V)  drive at 1.98 V (dBm)
=============  ===========  ===========  ============================  =====================  =====================
ff_cold        matched      50.0 +0.0j   1.703 (xstack.xm4 ds)         2.169 (xstack.xm1 gs)  12.5 (xstack.xm1 gs)
ff_cold        0            100.0 +0.0j  2.248 (xstack.xm4 ds)         2.423 (xstack.xm4 ds)  2.0 (xstack.xm4 ds)
ff_cold        45           69.5 +36.8j  2.578 (xstack.xm4 ds)         2.765 (xstack.xm4 ds)  0.5 (xstack.xm4 ds)
ff_cold        90           40.0 +30.0j  2.462 (xstack.xm4 ds)         2.541 (xstack.xm4 ds)  3.5 (xstack.xm4 ds)
ff_cold        135          28.1 +14.9j  1.777 (xstack.xm4 ds)         2.175 (xstack.xm1 gs)  12.5 (xstack.xm1 gs)
ff_cold        180          25.0 +0.0j   1.749 (xstack.xm1 gs)         2.173 (xstack.xm1 gs)  12.5 (xstack.xm1 gs)
ff_cold        225          28.1 -14.9j  1.742 (xstack.xm1 gs)         2.165 (xstack.xm1 gs)  12.5 (xstack.xm1 gs)
ff_cold        270          40.0 -30.0j  1.626 (xstack.xm3 ds)         2.155 (xstack.xm1 gs)  12.5 (xstack.xm1 gs)
ff_cold        315          69.5 -36.8j  1.897 (xstack.xm4 ds)         2.155 (xstack.xm1 gs)  9.5 (xstack.xm4 ds)
ff_cold_hicap  matched      50.0 +0.0j   1.950 (xstack.xm4 ds)         2.311 (xstack.xm1 gs)  9.5 (xstack.xm4 ds)
ff_cold_hicap  0            100.0 +0.0j  2.450 (xstack.xm4 ds)         2.687 (xstack.xm4 ds)  -1.0 (xstack.xm4 ds)
ff_cold_hicap  45           69.5 +36.8j  2.949 (xstack.xm4 ds)         3.134 (xstack.xm4 ds)  -1.0 (xstack.xm4 ds)
ff_cold_hicap  90           40.0 +30.0j  2.889 (xstack.xm4 ds)         2.976 (xstack.xm4 ds)  0.5 (xstack.xm4 ds)
ff_cold_hicap  135          28.1 +14.9j  2.113 (xstack.xm4 ds)         2.318 (xstack.xm1 gs)  6.5 (xstack.xm4 ds)
ff_cold_hicap  180          25.0 +0.0j   1.849 (xstack.xm1 gs)         2.315 (xstack.xm1 gs)  11.0 (xstack.xm1 gs)
ff_cold_hicap  225          28.1 -14.9j  1.842 (xstack.xm1 gs)         2.307 (xstack.xm1 gs)  11.0 (xstack.xm1 gs)
ff_cold_hicap  270          40.0 -30.0j  1.785 (xstack.xm4 ds)         2.292 (xstack.xm1 gs)  11.0 (xstack.xm1 gs)
ff_cold_hicap  315          69.5 -36.8j  2.055 (xstack.xm4 ds)         2.294 (xstack.xm1 gs)  2.0 (xstack.xm4 ds)
=============  ===========  ===========  ============================  =====================  =====================

.. vswr results end
