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
``vmax_ramp`` is the architecture's budget for idle's supply ramps, late and missing
reference and dc supply sweeps, a row of ``signoff/homstack.toml`` and not of the
specification. Each value is read from its run's own
printout; the last column is signoff's verdict on the row over all four crossings.

.. crossings results begin

Made by ``make crossings`` at commit a671ed7 with uncommitted changes, 2026-12-23 00:51 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with 0.

=============  ====================  =========  ============  ==========  ========  ========  =======
row            figure                limit      ss_rclow_hot  ff_hot_low  tt_cold   tt_hot    signoff
=============  ====================  =========  ============  ==========  ========  ========  =======
main           ``tone.gain_db``      >= 15 dB   16.893        18.804      23.629    20.176    pass
s21            ``sp.s21_db``         >= 15 dB   16.9099       18.8434     23.8142   20.2011   pass
op1db          ``pcomp.op1db_dbm``   >= 13 dBm  13.1439       13.9676     16.2924   15.2074   pass
pae            ``pcomp.pae_pct``     >= 15 %    18.2524       20.5818     28.4738   23.5724   pass
vmax           ``pcomp.vmax_v``      <= 1.98 V  1.5317        1.5358      1.6465    1.6158    pass
s11            ``sp.s11_max_db``     <= -8 dB   -19.7375      -19.9625    -17.7407  -16.7657  pass
rollett_k      ``sp.k_min``          >= 1       446.099       553.955     276.562   351.733   pass
rollett_delta  ``sp.delta_max``      <= 1       0.9809        0.9808      0.9785    0.9789    pass
pq             ``idle.pq_mw``        <= 180 mW  49.215        50.819      50.819    53.692    pass
ampm           ``pcomp.ampm_deg``    <= 8 deg   16.9373       16.8916     18.2791   18.5359   stretch
vmax_ramp      ``idle.vmax_ramp_v``  <= 1.98 V  1.7727        1.7269      1.8384    1.8082    pass
stack_vmax     ``stress.vmax_v``     <= 1.98 V  1.6099        1.7461      1.6599    1.8106    pass
=============  ====================  =========  ============  ==========  ========  ========  =======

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

Made by ``make mismatch`` at commit 6d36fca, 2026-12-23 00:29 UTC, 32 fixed-seed samples a corner, with the signed extracted netlist of stack and the schematics of every other block.

======  =============  ==============  ================  ======  ======  =======  =======
bench   corner         figure          without mismatch  min     max     sigma    samples
======  =============  ==============  ================  ======  ======  =======  =======
pcomp   ff_cold_hicap  ``vmax_v``      1.7866            1.781   1.814   0.0107   32
pcomp   ff_cold_hicap  ``op1db_dbm``   17.0828           16.09   17.72   0.406    32
pcomp   ff_cold_hicap  ``vds1_amp_v``  0.5467            0.4778  0.602   0.0327   32
pcomp   ff_cold_hicap  ``vds2_amp_v``  0.6536            0.5934  0.6945  0.0255   32
pcomp   ff_cold_hicap  ``vds3_amp_v``  0.6242            0.5674  0.6637  0.0237   32
pcomp   ff_cold_hicap  ``vds4_amp_v``  0.5416            0.4851  0.5796  0.0245   32
pcomp   ff_cold        ``vmax_v``      1.6598            1.627   1.671   0.0124   32
pcomp   ff_cold        ``op1db_dbm``   15.4906           14.13   16.54   0.618    32
pcomp   ff_cold        ``vds1_amp_v``  0.504             0.4265  0.5827  0.0409   32
pcomp   ff_cold        ``vds2_amp_v``  0.6236            0.5456  0.6873  0.0363   32
pcomp   ff_cold        ``vds3_amp_v``  0.5153            0.443   0.5751  0.0335   32
pcomp   ff_cold        ``vds4_amp_v``  0.3566            0.3036  0.4007  0.0258   32
stress  ff_cold_hicap  ``vmax_v``      1.8404            1.835   1.85    0.00332  32
stress  ff_cold        ``vmax_v``      1.6899            1.676   1.879   0.0461   32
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

Made by ``make vswr`` at commit 7347d5a with uncommitted changes, 2026-12-23 00:18 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with 1. The sweep runs from -10 to 12.5 dBm available drive in 1.5 dB steps.

=============  ===========  ===========  ============================  =====================  =====================
corner         phase (deg)  load (ohm)   vmax to 3 dB compression (V)  vmax, whole sweep (V)  drive at 1.98 V (dBm)
=============  ===========  ===========  ============================  =====================  =====================
ff_cold        matched      50.0 +0.0j   1.719 (xstack.xm3 ds)         2.306 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        0            100.0 +0.0j  2.402 (xstack.xm4 ds)         2.570 (xstack.xm4 ds)  2.0 (xstack.xm4 ds)
ff_cold        45           69.5 +36.8j  2.879 (xstack.xm4 ds)         3.009 (xstack.xm4 ds)  0.5 (xstack.xm4 ds)
ff_cold        90           40.0 +30.0j  2.591 (xstack.xm4 ds)         2.734 (xstack.xm4 ds)  3.5 (xstack.xm4 ds)
ff_cold        135          28.1 +14.9j  1.981 (xstack.xm1 dg)         2.223 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        180          25.0 +0.0j   1.991 (xstack.xm1 dg)         2.227 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        225          28.1 -14.9j  1.843 (xstack.xm1 dg)         2.282 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        270          40.0 -30.0j  1.644 (xstack.xm1 ds)         2.330 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        315          69.5 -36.8j  1.931 (xstack.xm4 ds)         2.373 (xstack.xm1 dg)  8.0 (xstack.xm4 ds)
ff_cold_hicap  matched      50.0 +0.0j   1.952 (xstack.xm4 ds)         2.394 (xstack.xm1 dg)  9.5 (xstack.xm4 ds)
ff_cold_hicap  0            100.0 +0.0j  2.709 (xstack.xm4 ds)         2.870 (xstack.xm4 ds)  -1.0 (xstack.xm4 ds)
ff_cold_hicap  45           69.5 +36.8j  3.242 (xstack.xm4 ds)         3.446 (xstack.xm4 ds)  -1.0 (xstack.xm4 ds)
ff_cold_hicap  90           40.0 +30.0j  3.058 (xstack.xm4 ds)         3.218 (xstack.xm4 ds)  0.5 (xstack.xm4 ds)
ff_cold_hicap  135          28.1 +14.9j  2.238 (xstack.xm4 ds)         2.358 (xstack.xm4 ds)  6.5 (xstack.xm4 ds)
ff_cold_hicap  180          25.0 +0.0j   2.067 (xstack.xm1 dg)         2.318 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold_hicap  225          28.1 -14.9j  1.901 (xstack.xm1 dg)         2.369 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold_hicap  270          40.0 -30.0j  1.705 (xstack.xm4 ds)         2.413 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold_hicap  315          69.5 -36.8j  2.151 (xstack.xm4 ds)         2.454 (xstack.xm1 dg)  2.0 (xstack.xm4 ds)
=============  ===========  ===========  ============================  =====================  =====================

.. vswr results end
