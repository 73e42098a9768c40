Records outside CI
==================

Four make targets run the amplifier's benches where CI does not: at the crossings of the
specification's ranges that the locked corners leave out, over 32 mismatch samples at the two
fast corners, with the whole amplifier into a 2:1 VSWR load, and with the bias reference
stepped in time beside the loop bench's margins. Each target reruns everything that it
records and rewrites its own results below, headed by the make target, the commit and the
date of the run and by the netlist that was simulated (the schematic, or the extracted stack
once it is drawn). A run that fails is recorded as failed, with what signoff printed.

.. code-block:: sh

   make crossings   # 24 runs, about 45 s of wall time on 8 cores
   make mismatch    # 132 runs, about 2 minutes
   make vswr        # 18 runs, about 70 s on two cores
   make reference-step   # 6 runs, about 45 s

The runs land in ``build/signoff/crossings``, ``build/signoff/vswr``,
``build/signoff/homstack.sim.pcomp``, ``build/signoff/stack.sim.stress``,
``build/signoff/reference_step.sim.reference_step`` and ``build/signoff/homstack.sim.loop``,
one folder a run with its deck, log and post printout.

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

Every locked row runs at every crossing, with two exceptions: ``main_tt`` (``main`` holds
the same figure) and ``pq_mismatch`` (mismatch is the next record's). The model rows run the
model bench, which fits the blocks and simulates the whole amplifier at each crossing. The
specification states ``pq`` at typical only; it is shown everywhere.
``vmax_ramp`` is the architecture's budget for idle's supply ramps, late and missing
reference and dc supply sweeps, a row of ``signoff/homstack.toml`` and not of the
specification. Each value is read from its run's own
printout; the last column is signoff's verdict on the row over all four crossings.

.. crossings results begin

Made by ``make crossings`` at commit 48cb297, 2026-12-23 01:52 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with 0.

===============  =====================  ==========  ============  ==========  ========  ========  =======
row              figure                 limit       ss_rclow_hot  ff_hot_low  tt_cold   tt_hot    signoff
===============  =====================  ==========  ============  ==========  ========  ========  =======
main             ``tone.gain_db``       >= 15 dB    16.799        18.727      23.571    20.109    pass
s21              ``sp.s21_db``          >= 15 dB    16.8151       18.7659     23.7564   20.1329   pass
op1db            ``pcomp.op1db_dbm``    >= 13 dBm   13.0203       13.8394     16.1738   15.0994   pass
pae              ``pcomp.pae_pct``      >= 15 %     17.833        20.1251     27.9271   23.1329   pass
vmax             ``pcomp.vmax_v``       <= 1.98 V   1.5303        1.5356      1.6471    1.6154    pass
s11              ``sp.s11_max_db``      <= -8 dB    -19.7372      -19.9621    -17.7423  -16.7667  pass
rollett_k        ``sp.k_min``           >= 1        470.83        558.229     281.019   359.918   pass
rollett_delta    ``sp.delta_max``       <= 1        0.9809        0.9808      0.9785    0.9789    pass
pq               ``idle.pq_mw``         <= 180 mW   49.215        50.819      50.819    53.692    pass
model_agreement  ``model.p1db_err_db``  <= 0.5 dB   0.0475        0.1077      0.2798    0.1913    pass
model_op1db      ``model.op1db_dbm``    >= 13 dBm   13.0678       13.7317     15.894    14.9081   pass
ampm             ``pcomp.ampm_deg``     <= 8 deg    16.9864       16.9312     18.3854   18.6259   stretch
aclr             ``model.aclr_dbc``     <= -30 dBc  -29.2019      -29.6488    -29.3116  -29.1773  stretch
vmax_ramp        ``idle.vmax_ramp_v``   <= 1.98 V   1.7733        1.7276      1.8395    1.8082    pass
stack_vmax       ``stress.vmax_v``      <= 1.98 V   1.61          1.7539      1.6603    1.8174    pass
===============  =====================  ==========  ============  ==========  ========  ========  =======

.. crossings results end

Mismatch at the fast corners
----------------------------

``make mismatch`` runs ``signoff sim`` on pcomp (``signoff/homstack.toml``) and stress
(``signoff/stack.toml``) at ``ff_cold_hicap`` and ``ff_cold``, each with 32 fixed-seed
mismatch samples, and reads every sample's printout. Sigma is the sample standard deviation.
The pcomp amplitudes ``vds1_amp_v`` to ``vds4_amp_v`` are the stack's drain-source swings at
the output 1 dB compression point.

.. mismatch results begin

Made by ``make mismatch`` at commit 4e461ea, 2026-12-23 01:01 UTC, 32 fixed-seed samples a corner, with the signed extracted netlist of stack and the schematics of every other block.

======  =============  ==============  ================  ======  ======  =======  =======
bench   corner         figure          without mismatch  min     max     sigma    samples
======  =============  ==============  ================  ======  ======  =======  =======
pcomp   ff_cold_hicap  ``vmax_v``      1.7512            1.742   1.779   0.0114   32
pcomp   ff_cold_hicap  ``op1db_dbm``   17.1071           16.17   17.71   0.386    32
pcomp   ff_cold_hicap  ``vds1_amp_v``  0.5608            0.4912  0.6145  0.0317   32
pcomp   ff_cold_hicap  ``vds2_amp_v``  0.6666            0.6093  0.7062  0.0251   32
pcomp   ff_cold_hicap  ``vds3_amp_v``  0.6225            0.5702  0.659   0.0223   32
pcomp   ff_cold_hicap  ``vds4_amp_v``  0.5272            0.4749  0.5622  0.0228   32
pcomp   ff_cold        ``vmax_v``      1.6709            1.626   1.681   0.014    32
pcomp   ff_cold        ``op1db_dbm``   15.5599           14.25   16.56   0.601    32
pcomp   ff_cold        ``vds1_amp_v``  0.5248            0.4441  0.6025  0.0412   32
pcomp   ff_cold        ``vds2_amp_v``  0.6422            0.5666  0.7036  0.0362   32
pcomp   ff_cold        ``vds3_amp_v``  0.5121            0.4431  0.5681  0.0324   32
pcomp   ff_cold        ``vds4_amp_v``  0.3435            0.2932  0.3827  0.0239   32
stress  ff_cold_hicap  ``vmax_v``      1.8049            1.795   1.812   0.00346  32
stress  ff_cold        ``vmax_v``      1.7007            1.689   1.883   0.0446   32
======  =============  ==============  ================  ======  ======  =======  =======

.. mismatch results end

Into a 2:1 VSWR
---------------

``make vswr`` writes ``records/vswr.sp`` (the whole amplifier of ``circuits/pa.sp``: inres,
driver, interstage, stack, output network and bias, with both pads, driven from a 50 ohm
source) into ``build/vswr/``, once into the matched 50 ohm load and once for each of 8 phases
of the load 50 (1 + G) / (1 - G) with \|G\| = 1/3, and runs them with the cells, extracted
stack and corners of ``signoff/homstack.toml`` at ``ff_cold`` and ``ff_cold_hicap``. The load
is a narrowband stand-in that holds at 3.5 GHz only: a resistor with a series inductor at the
inductive phases, and a resistor with a parallel capacitor at the capacitive ones (a series
capacitor would leave the output without a dc path). The harmonics see other impedances than
a real antenna would. The available drive rises from -16 dBm in 17 steps of 1.5 dB to +8 dBm,
6 dB above pcomp's top step, each step 42 periods long and starting at a zero crossing.

Every MOS of the deck, found by ``homstack/netlist.py`` (the four stack devices, the driver's
two and the bias's eleven), is written out at every time point, and each step's worst
terminal pair over the whole step, with its device, is recorded. The first table gives, for
each phase, the worst pair over the sweep and the first drive step at which any pair passes
1.98 V, so that drive is good to 1.5 dB; the last column is the power into the load at that
step. The two tables after it give the worst device at every drive and phase. ``signoff``
exits with 1 because each phase's row (the worst pair over the whole sweep, at most 1.98 V)
is passed at overdrive; the record is the drive at which that happens.

.. vswr results begin

Made by ``make vswr`` at commit 5151038, 2026-12-23 04:02 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with 1. The drive steps from -16.0 to 8.0 dBm available in 17 levels.

=============  ===========  ===========  ===============================  ==============================  =========================
corner         phase (deg)  load (ohm)   worst over the sweep (V)         first drive past 1.98 V (dBm)   into the load there (dBm)
=============  ===========  ===========  ===============================  ==============================  =========================
ff_cold        matched      50.0 +0.0j   2.259 (xdriver.xm2 ds, 8.0 dBm)  3.5 (xdriver.xm2 ds, 2.022 V)   18.9
ff_cold        0            100.0 +0.0j  2.304 (xstack.xm4 ds, 8.0 dBm)   -5.5 (xstack.xm4 ds, 2.055 V)   16.7
ff_cold        45           69.5 +36.8j  2.606 (xstack.xm4 ds, 8.0 dBm)   -7.0 (xstack.xm4 ds, 2.003 V)   14.6
ff_cold        90           40.0 +30.0j  2.385 (xstack.xm3 ds, 8.0 dBm)   -4.0 (xstack.xm4 ds, 1.999 V)   15.7
ff_cold        135          28.1 +14.9j  2.257 (xdriver.xm2 ds, 8.0 dBm)  3.5 (xdriver.xm2 ds, 2.020 V)   17.9
ff_cold        180          25.0 +0.0j   2.257 (xdriver.xm2 ds, 8.0 dBm)  3.5 (xdriver.xm2 ds, 2.016 V)   18.9
ff_cold        225          28.1 -14.9j  2.236 (xdriver.xm2 ds, 8.0 dBm)  3.5 (xdriver.xm2 ds, 1.995 V)   19.1
ff_cold        270          40.0 -30.0j  2.228 (xdriver.xm2 ds, 8.0 dBm)  3.5 (xstack.xm1 dg, 2.030 V)    18.6
ff_cold        315          69.5 -36.8j  2.247 (xdriver.xm2 ds, 8.0 dBm)  2.0 (xstack.xm1 dg, 1.993 V)    18.2
ff_cold_hicap  matched      50.0 +0.0j   2.441 (xdriver.xm2 ds, 8.0 dBm)  0.5 (xdriver.xm2 ds, 2.068 V)   19.6
ff_cold_hicap  0            100.0 +0.0j  2.637 (xstack.xm4 ds, 8.0 dBm)   -11.5 (xstack.xm4 ds, 2.047 V)  15.5
ff_cold_hicap  45           69.5 +36.8j  3.079 (xstack.xm4 ds, 8.0 dBm)   -11.5 (xstack.xm4 ds, 2.085 V)  13.9
ff_cold_hicap  90           40.0 +30.0j  2.823 (xstack.xm4 ds, 8.0 dBm)   -10.0 (xstack.xm4 ds, 2.012 V)  14.1
ff_cold_hicap  135          28.1 +14.9j  2.438 (xdriver.xm2 ds, 8.0 dBm)  -1.0 (xstack.xm4 ds, 1.984 V)   18.5
ff_cold_hicap  180          25.0 +0.0j   2.441 (xdriver.xm2 ds, 8.0 dBm)  0.5 (xdriver.xm2 ds, 2.061 V)   19.6
ff_cold_hicap  225          28.1 -14.9j  2.418 (xdriver.xm2 ds, 8.0 dBm)  0.5 (xdriver.xm2 ds, 2.037 V)   19.7
ff_cold_hicap  270          40.0 -30.0j  2.404 (xdriver.xm2 ds, 8.0 dBm)  0.5 (xstack.xm1 dg, 2.046 V)    19.2
ff_cold_hicap  315          69.5 -36.8j  2.424 (xdriver.xm2 ds, 8.0 dBm)  -7.0 (xstack.xm4 ds, 2.007 V)   17.9
=============  ===========  ===========  ===============================  ==============================  =========================

Worst device at each drive, ff_cold (V, device, terminal pair; columns are the load's phase in degrees):

===========  ====================  ===================  ===================  ===================  ====================  ====================  ====================  ====================  ====================
drive (dBm)  matched               0                    45                   90                   135                   180                   225                   270                   315
===========  ====================  ===================  ===================  ===================  ====================  ====================  ====================  ====================  ====================
-16.0        1.314 xstack.xm1 ds   1.311 xstack.xm1 ds  1.282 xstack.xm1 ds  1.279 xstack.xm1 ds  1.305 xstack.xm1 ds   1.317 xstack.xm1 ds   1.336 xstack.xm1 ds   1.357 xstack.xm1 ds   1.348 xstack.xm1 ds
-14.5        1.329 xstack.xm1 ds   1.327 xstack.xm1 ds  1.313 xstack.xm4 ds  1.291 xstack.xm1 ds  1.322 xstack.xm1 ds   1.336 xstack.xm1 ds   1.360 xstack.xm1 ds   1.383 xstack.xm1 ds   1.369 xstack.xm1 ds
-13.0        1.343 xstack.xm1 ds   1.408 xstack.xm4 ds  1.424 xstack.xm4 ds  1.308 xstack.xm4 ds  1.339 xstack.xm1 ds   1.354 xstack.xm1 ds   1.383 xstack.xm1 ds   1.410 xstack.xm1 ds   1.391 xstack.xm1 ds
-11.5        1.357 xstack.xm1 ds   1.532 xstack.xm4 ds  1.552 xstack.xm4 ds  1.407 xstack.xm4 ds  1.356 xstack.xm1 ds   1.373 xstack.xm1 ds   1.407 xstack.xm1 ds   1.439 xstack.xm1 ds   1.417 xstack.xm1 ds
-10.0        1.372 xstack.xm1 ds   1.665 xstack.xm4 ds  1.694 xstack.xm4 ds  1.518 xstack.xm4 ds  1.374 xstack.xm1 ds   1.393 xstack.xm1 ds   1.433 xstack.xm1 ds   1.471 xstack.xm1 ds   1.496 xstack.xm4 ds
-8.5         1.391 xstack.xm1 ds   1.805 xstack.xm4 ds  1.844 xstack.xm4 ds  1.637 xstack.xm4 ds  1.395 xstack.xm1 ds   1.414 xstack.xm1 ds   1.463 xstack.xm1 ds   1.508 xstack.xm1 ds   1.593 xstack.xm4 ds
-7.0         1.437 xstack.xm2 ds   1.944 xstack.xm4 ds  2.003 xstack.xm4 ds  1.766 xstack.xm4 ds  1.419 xstack.xm1 ds   1.438 xstack.xm1 ds   1.496 xstack.xm1 ds   1.550 xstack.xm1 ds   1.682 xstack.xm4 ds
-5.5         1.526 xstack.xm2 ds   2.055 xstack.xm4 ds  2.156 xstack.xm4 ds  1.892 xstack.xm4 ds  1.447 xstack.xm1 ds   1.465 xstack.xm1 ds   1.534 xstack.xm1 ds   1.592 xstack.xm1 ds   1.748 xstack.xm3 ds
-4.0         1.600 xstack.xm2 ds   2.134 xstack.xm4 ds  2.281 xstack.xm4 ds  1.999 xstack.xm4 ds  1.513 xstack.xm2 ds   1.508 xdriver.xm2 ds  1.574 xstack.xm1 ds   1.627 xstack.xm1 ds   1.798 xstack.xm3 ds
-2.5         1.656 xstack.xm2 ds   2.188 xstack.xm4 ds  2.376 xstack.xm4 ds  2.087 xstack.xm4 ds  1.597 xstack.xm2 ds   1.579 xdriver.xm2 ds  1.607 xstack.xm1 ds   1.658 xstack.xm1 ds   1.837 xstack.xm3 ds
-1.0         1.698 xstack.xm2 ds   2.228 xstack.xm4 ds  2.449 xstack.xm4 ds  2.171 xstack.xm3 ds  1.682 xdriver.xm2 ds  1.673 xdriver.xm2 ds  1.675 xstack.xm1 dg   1.738 xstack.xm1 dg   1.867 xstack.xm3 ds
0.5          1.798 xstack.xm1 dg   2.255 xstack.xm4 ds  2.502 xstack.xm4 ds  2.238 xstack.xm3 ds  1.793 xdriver.xm2 ds  1.783 xdriver.xm2 ds  1.789 xstack.xm1 dg   1.850 xstack.xm1 dg   1.895 xstack.xm1 dg
2.0          1.913 xdriver.xm2 ds  2.274 xstack.xm4 ds  2.542 xstack.xm4 ds  2.292 xstack.xm3 ds  1.912 xdriver.xm2 ds  1.903 xdriver.xm2 ds  1.892 xstack.xm1 dg   1.951 xstack.xm1 dg   1.993 xstack.xm1 dg
3.5          2.022 xdriver.xm2 ds  2.287 xstack.xm4 ds  2.569 xstack.xm4 ds  2.330 xstack.xm3 ds  2.020 xdriver.xm2 ds  2.016 xdriver.xm2 ds  1.995 xdriver.xm2 ds  2.030 xstack.xm1 dg   2.071 xstack.xm1 dg
5.0          2.114 xdriver.xm2 ds  2.296 xstack.xm4 ds  2.587 xstack.xm4 ds  2.356 xstack.xm3 ds  2.111 xdriver.xm2 ds  2.109 xdriver.xm2 ds  2.089 xdriver.xm2 ds  2.082 xstack.xm1 dg   2.123 xstack.xm1 dg
6.5          2.191 xdriver.xm2 ds  2.300 xstack.xm4 ds  2.598 xstack.xm4 ds  2.373 xstack.xm3 ds  2.188 xdriver.xm2 ds  2.189 xdriver.xm2 ds  2.168 xdriver.xm2 ds  2.159 xdriver.xm2 ds  2.179 xdriver.xm2 ds
8.0          2.259 xdriver.xm2 ds  2.304 xstack.xm4 ds  2.606 xstack.xm4 ds  2.385 xstack.xm3 ds  2.257 xdriver.xm2 ds  2.257 xdriver.xm2 ds  2.236 xdriver.xm2 ds  2.228 xdriver.xm2 ds  2.247 xdriver.xm2 ds
===========  ====================  ===================  ===================  ===================  ====================  ====================  ====================  ====================  ====================

Worst device at each drive, ff_cold_hicap (V, device, terminal pair; columns are the load's phase in degrees):

===========  ====================  ===================  ===================  ===================  ====================  ====================  ====================  ====================  ====================
drive (dBm)  matched               0                    45                   90                   135                   180                   225                   270                   315
===========  ====================  ===================  ===================  ===================  ====================  ====================  ====================  ====================  ====================
-16.0        1.314 xstack.xm1 ds   1.550 xstack.xm4 ds  1.560 xstack.xm4 ds  1.432 xstack.xm4 ds  1.314 xstack.xm1 ds   1.326 xstack.xm1 ds   1.350 xstack.xm1 ds   1.373 xstack.xm1 ds   1.431 xstack.xm4 ds
-14.5        1.327 xstack.xm1 ds   1.707 xstack.xm4 ds  1.719 xstack.xm4 ds  1.553 xstack.xm4 ds  1.331 xstack.xm1 ds   1.344 xstack.xm1 ds   1.372 xstack.xm1 ds   1.400 xstack.xm1 ds   1.551 xstack.xm4 ds
-13.0        1.341 xstack.xm1 ds   1.875 xstack.xm4 ds  1.897 xstack.xm4 ds  1.695 xstack.xm4 ds  1.348 xstack.xm1 ds   1.361 xstack.xm1 ds   1.395 xstack.xm1 ds   1.429 xstack.xm1 ds   1.667 xstack.xm4 ds
-11.5        1.387 xstack.xm4 ds   2.047 xstack.xm4 ds  2.085 xstack.xm4 ds  1.849 xstack.xm4 ds  1.367 xstack.xm1 ds   1.380 xstack.xm1 ds   1.421 xstack.xm1 ds   1.463 xstack.xm1 ds   1.780 xstack.xm4 ds
-10.0        1.488 xstack.xm4 ds   2.217 xstack.xm4 ds  2.286 xstack.xm4 ds  2.012 xstack.xm4 ds  1.434 xstack.xm4 ds   1.401 xstack.xm1 ds   1.450 xstack.xm1 ds   1.501 xstack.xm1 ds   1.881 xstack.xm4 ds
-8.5         1.589 xstack.xm4 ds   2.348 xstack.xm4 ds  2.489 xstack.xm4 ds  2.178 xstack.xm4 ds  1.547 xstack.xm4 ds   1.457 xdriver.xm2 ds  1.485 xstack.xm1 ds   1.542 xstack.xm1 ds   1.955 xstack.xm4 ds
-7.0         1.673 xstack.xm4 ds   2.438 xstack.xm4 ds  2.661 xstack.xm4 ds  2.330 xstack.xm4 ds  1.665 xstack.xm4 ds   1.526 xdriver.xm2 ds  1.523 xstack.xm1 ds   1.583 xstack.xm4 ds   2.007 xstack.xm4 ds
-5.5         1.734 xstack.xm4 ds   2.501 xstack.xm4 ds  2.796 xstack.xm4 ds  2.463 xstack.xm4 ds  1.776 xstack.xm4 ds   1.602 xdriver.xm2 ds  1.594 xdriver.xm2 ds  1.623 xstack.xm4 ds   2.045 xstack.xm4 ds
-4.0         1.780 xstack.xm4 ds   2.549 xstack.xm4 ds  2.894 xstack.xm4 ds  2.571 xstack.xm4 ds  1.867 xstack.xm4 ds   1.702 xdriver.xm2 ds  1.684 xdriver.xm2 ds  1.721 xstack.xm1 dg   2.075 xstack.xm4 ds
-2.5         1.832 xdriver.xm2 ds  2.582 xstack.xm4 ds  2.962 xstack.xm4 ds  2.653 xstack.xm4 ds  1.935 xstack.xm4 ds   1.818 xdriver.xm2 ds  1.796 xdriver.xm2 ds  1.843 xstack.xm1 dg   2.097 xstack.xm4 ds
-1.0         1.954 xdriver.xm2 ds  2.603 xstack.xm4 ds  3.008 xstack.xm4 ds  2.712 xstack.xm4 ds  1.984 xstack.xm4 ds   1.942 xdriver.xm2 ds  1.918 xdriver.xm2 ds  1.955 xstack.xm1 dg   2.113 xstack.xm4 ds
0.5          2.068 xdriver.xm2 ds  2.616 xstack.xm4 ds  3.036 xstack.xm4 ds  2.752 xstack.xm4 ds  2.067 xdriver.xm2 ds  2.061 xdriver.xm2 ds  2.037 xdriver.xm2 ds  2.046 xstack.xm1 dg   2.124 xstack.xm4 ds
2.0          2.164 xdriver.xm2 ds  2.624 xstack.xm4 ds  3.053 xstack.xm4 ds  2.777 xstack.xm4 ds  2.161 xdriver.xm2 ds  2.159 xdriver.xm2 ds  2.136 xdriver.xm2 ds  2.123 xdriver.xm2 ds  2.150 xstack.xm1 dg
3.5          2.245 xdriver.xm2 ds  2.626 xstack.xm4 ds  3.063 xstack.xm4 ds  2.795 xstack.xm4 ds  2.244 xdriver.xm2 ds  2.243 xdriver.xm2 ds  2.222 xdriver.xm2 ds  2.208 xdriver.xm2 ds  2.229 xdriver.xm2 ds
5.0          2.319 xdriver.xm2 ds  2.629 xstack.xm4 ds  3.071 xstack.xm4 ds  2.808 xstack.xm4 ds  2.318 xdriver.xm2 ds  2.319 xdriver.xm2 ds  2.297 xdriver.xm2 ds  2.281 xdriver.xm2 ds  2.303 xdriver.xm2 ds
6.5          2.383 xdriver.xm2 ds  2.631 xstack.xm4 ds  3.076 xstack.xm4 ds  2.817 xstack.xm4 ds  2.383 xdriver.xm2 ds  2.385 xdriver.xm2 ds  2.361 xdriver.xm2 ds  2.346 xdriver.xm2 ds  2.368 xdriver.xm2 ds
8.0          2.441 xdriver.xm2 ds  2.637 xstack.xm4 ds  3.079 xstack.xm4 ds  2.823 xstack.xm4 ds  2.438 xdriver.xm2 ds  2.441 xdriver.xm2 ds  2.418 xdriver.xm2 ds  2.404 xdriver.xm2 ds  2.424 xdriver.xm2 ds
===========  ====================  ===================  ===================  ===================  ====================  ====================  ====================  ====================  ====================

.. vswr results end

Reference step against the loop's margin
----------------------------------------

``make reference-step`` writes ``build/reference_step/reference_step.toml`` (the amplifier's
cells and spice settings, corners tt and ss_hot) and runs ``records/reference_step.sp`` in it:
the whole amplifier from its operating point, quiet 50 ohm source and load through the pads,
the 100 uA reference stepped to 110 uA at 20 ns and back at 220 ns, each over 1 ns, at 10 ps
steps. ``records/reference_step_post.py`` prints every bias node at the operating point, at the
transient's start and before the edge, and reads vbs on each edge: its step (the level over the
10 ns before the edge to the level over the 10 ns before the next), its overshoot past the new
level in percent of the step, and the time from the edge until it stays within 2% of the step;
and the same settling for the stack gate, in, behind its 1 kilohm feed.

The reference reaches the loop only through the diode, the pmos mirror and xp1, whose gate p
takes about 1.5 ns from 10% to 90% of its step, longer than the loop's own period near 1 ns;
so the same target also kicks the loop directly: ``records/reference_kick.py``, a command bench
in the same configuration, adds a 10 uA current source into t, the cascode top where xp1's
current enters the loop, in a copy of the bias, stepped at 20 ns with a 20 ps edge
(``records/reference_kick.sp``, 2 ps steps), and reads vbs's overshoot and settling the same
way. Beside both, the target runs the loop bench (``signoff sim signoff/homstack.toml loop``) at
the same corners. A two-pole loop with a 55 degree margin has a damping of 0.55 and overshoots
13% (60 degrees: 0.61 and 9%).

.. reference step results begin

Made by ``make reference-step`` at commit 2854971, 2026-12-23 04:01 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with tt: step 0, kick 0, loop 0; ss_hot: step 0, kick 0, loop 0.

======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======
corner  vbs step mV  overshoot up %  settles up ns  overshoot down %  settles down ns  stack gate ns  kick overshoot %  kick settles ns  main pm deg  main ugf MHz  local pm deg  local ugf MHz  local gm dB  pm_deg
======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======
tt      +7.547       0.25            2.71           0.27              2.79             30.8           12.9              0.90             66.3         1162          55.3          451            9.2          55.3
ss_hot  +8.116       0.18            2.96           0.20              3.04             38.0           13.3              1.13             66.1         925           55.8          354            9.2          55.8
======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======

.. reference step results end

In that run (commit 2854971, the bias from its schematic), the 10% reference step moves vbs by
7.5-8.1 mV and settles within 2% in 2.7-3.0 ns with 0.2-0.3% overshoot: the mirror's edge is
slower than the loop, so this step shows that the reference settles, but not the loop's
damping. The kick into t does: vbs overshoots 12.9% at tt and 13.3% at ss_hot, where a
two-pole loop with the local loop's margin (55.3 and 55.8 degrees) overshoots 13.0% and 12.5%,
and with the main loop's 66 degrees about 4%. The time response agrees with the smallest of the
three margins, the one that the bench judges, within a percent of overshoot. The stack gate
follows vbs through its feed within 2% in 31-38 ns.

