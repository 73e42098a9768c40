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
``vmax_ramp`` is the architecture's budget for the supply edges of the edges bench (either
order, 2 us ramps of each supply, late and missing reference), a row of
``signoff/homstack.toml`` and not of the specification; ``startup`` reads the same bench. Each value is read from its run's own
printout; the last column is signoff's verdict on the row over all four crossings.

.. crossings results begin

Made by ``make crossings`` at commit c8a0ab4, 2026-12-23 12:24 UTC, with the signed extracted netlist of bias, compensator, driver, stack and the schematics of every other block; signoff exited with 0.

===============  =========================  ==========  ============  ==========  ========  ========  =======
row              figure                     limit       ss_rclow_hot  ff_hot_low  tt_cold   tt_hot    signoff
===============  =========================  ==========  ============  ==========  ========  ========  =======
main             ``tone.gain_db``           >= 15 dB    20.446        21.927      26.516    23.333    pass
s21              ``sp.s21_db``              >= 15 dB    20.4415       21.9799     26.7371   23.3402   pass
op1db            ``pcomp.op1db_dbm``        >= 13 dBm   13.5751       14.4729     16.8173   15.515    pass
pae              ``pcomp.pae_pct``          >= 15 %     16.4926       18.9563     26.5004   21.1577   pass
vmax             ``pcomp.vmax_v``           <= 1.98 V   1.5889        1.5698      1.7095    1.6738    pass
s11              ``sp.s11_max_db``          <= -8 dB    -17.9043      -17.2829    -15.7043  -15.5542  pass
rollett_k        ``sp.k_min``               >= 1        87.4654       111.694     57.3119   79.438    pass
rollett_delta    ``sp.delta_max``           <= 1        0.9808        0.9808      0.9784    0.9789    pass
pq               ``idle.pq_mw``             <= 180 mW   70.789        72.71       73.613    77.376    pass
model_agreement  ``model.p1db_err_db``      <= 0.5 dB   0.0801        0.1539      0.3357    0.2179    pass
model_op1db      ``model.op1db_dbm``        >= 13 dBm   13.495        14.319      16.4816   15.2971   pass
ampm             ``pcomp.ampm_deg``         <= 8 deg    7.6705        6.0211      0.9331    3.3303    stretch
aclr             ``model.aclr_dbc``         <= -30 dBc  -31.847       -32.3641    -31.5139  -31.9441  stretch
bias_loop_pm     ``loop.pm_deg``            >= 45 deg   53.598        55.3155     51.4835   54.3059   pass
startup          ``edges.startup_err_pct``  <= 2 %      0             0           0.0002    0.0004    pass
vmax_ramp        ``edges.vmax_ramp_v``      <= 1.98 V   1.78          1.7356      1.8506    1.8243    pass
stack_vmax       ``stress.vmax_v``          <= 1.98 V   1.5543        1.5992      1.5957    1.8469    pass
===============  =========================  ==========  ============  ==========  ========  ========  =======

.. crossings results end

Mismatch at the fast corners
----------------------------

``make mismatch`` runs ``signoff sim`` on pcomp (``signoff/homstack.toml``) and stress
(``signoff/stack.toml``) at ``ff_cold_hicap`` and ``ff_cold``, each with 32 fixed-seed
mismatch samples, and reads every sample's printout. Sigma is the sample standard deviation.
The pcomp amplitudes ``vds1_amp_v`` to ``vds4_amp_v`` are the stack's drain-source swings at
the output 1 dB compression point.

.. mismatch results begin

Made by ``make mismatch`` at commit c8a0ab4, 2026-12-23 12:26 UTC, 32 fixed-seed samples a corner, with the signed extracted netlist of bias, compensator, driver, stack and the schematics of every other block.

======  =============  ==============  ================  ======  ======  =======  =======
bench   corner         figure          without mismatch  min     max     sigma    samples
======  =============  ==============  ================  ======  ======  =======  =======
pcomp   ff_cold_hicap  ``vmax_v``      1.8018            1.797   1.822   0.00573  32
pcomp   ff_cold_hicap  ``op1db_dbm``   17.8539           17.54   18.32   0.196    32
pcomp   ff_cold_hicap  ``vds1_amp_v``  0.637             0.6051  0.6808  0.0189   32
pcomp   ff_cold_hicap  ``vds2_amp_v``  0.7157            0.6925  0.7495  0.0133   32
pcomp   ff_cold_hicap  ``vds3_amp_v``  0.6683            0.6506  0.696   0.0122   32
pcomp   ff_cold_hicap  ``vds4_amp_v``  0.5746            0.5526  0.6023  0.0118   32
pcomp   ff_cold        ``vmax_v``      1.6924            1.682   1.766   0.022    32
pcomp   ff_cold        ``op1db_dbm``   16.9894           16.37   17.55   0.268    32
pcomp   ff_cold        ``vds1_amp_v``  0.6513            0.5949  0.7037  0.0252   32
pcomp   ff_cold        ``vds2_amp_v``  0.7294            0.6888  0.77    0.0177   32
pcomp   ff_cold        ``vds3_amp_v``  0.5913            0.5583  0.6241  0.016    32
pcomp   ff_cold        ``vds4_amp_v``  0.4074            0.3765  0.4307  0.0118   32
stress  ff_cold_hicap  ``vmax_v``      1.8242            1.822   1.831   0.00265  32
stress  ff_cold        ``vmax_v``      1.7308            1.714   1.744   0.00662  32
======  =============  ==============  ================  ======  ======  =======  =======

.. mismatch results end

Into a 2:1 VSWR
---------------

``make vswr`` writes ``records/vswr.sp`` (the whole amplifier of ``circuits/pa.sp``: inres,
driver, interstage, compensator, stack, output network and bias, with both pads, driven from a 50 ohm
source) into ``build/vswr/``, once into the matched 50 ohm load and once for each of 8 phases
of the load 50 (1 + G) / (1 - G) with \|G\| = 1/3, and runs them with the cells, extracted
stack and corners of ``signoff/homstack.toml`` at ``ff_cold`` and ``ff_cold_hicap``. The load
is a narrowband stand-in that holds at 3.5 GHz only: a resistor with a series inductor at the
inductive phases, and a resistor with a parallel capacitor at the capacitive ones (a series
capacitor would leave the output without a dc path). The harmonics see other impedances than
a real antenna would. The available drive rises from -16 dBm in 17 steps of 1.5 dB to +8 dBm,
6 dB above pcomp's top step, each step 42 periods long and starting at a zero crossing.

Every MOS of the deck, found by ``homstack/netlist.py`` (the four stack devices, the driver's
two, the compensator's two and the bias's eleven), is written out at every time point, and each step's worst
terminal pair over the whole step, with its device, is recorded. The first table gives, for
each phase, the worst pair over the sweep and the first drive step at which any pair passes
1.98 V, so that drive is good to 1.5 dB; the last column is the power into the load at that
step. The two tables after it give the worst device at every drive and phase. ``signoff``
exits with 1 because each phase's row (the worst pair over the whole sweep, at most 1.98 V)
is passed at overdrive; the record is the drive at which that happens.

.. vswr results begin

Made by ``make vswr`` at commit c8a0ab4, 2026-12-23 12:30 UTC, with the signed extracted netlist of bias, compensator, driver, stack and the schematics of every other block; signoff exited with 1. The drive steps from -16.0 to 8.0 dBm available in 17 levels.

=============  ===========  ===========  ===============================  ==============================  =========================
corner         phase (deg)  load (ohm)   worst over the sweep (V)         first drive past 1.98 V (dBm)   into the load there (dBm)
=============  ===========  ===========  ===============================  ==============================  =========================
ff_cold        matched      50.0 +0.0j   2.164 (xstack.xm1 dg, 8.0 dBm)   -1.0 (xstack.xm1 dg, 1.987 V)   19.1
ff_cold        0            100.0 +0.0j  2.362 (xstack.xm4 ds, 8.0 dBm)   -10.0 (xstack.xm4 ds, 1.986 V)  16.1
ff_cold        45           69.5 +36.8j  2.708 (xstack.xm3 ds, 8.0 dBm)   -10.0 (xstack.xm4 ds, 2.085 V)  14.8
ff_cold        90           40.0 +30.0j  2.507 (xstack.xm3 ds, 8.0 dBm)   -7.0 (xstack.xm4 ds, 2.088 V)   16.1
ff_cold        135          28.1 +14.9j  2.153 (xstack.xm1 dg, 8.0 dBm)   0.5 (xstack.xm1 dg, 1.990 V)    18.3
ff_cold        180          25.0 +0.0j   2.076 (xstack.xm1 dg, 8.0 dBm)   2.0 (xstack.xm1 dg, 1.995 V)    19.3
ff_cold        225          28.1 -14.9j  2.092 (xstack.xm1 dg, 8.0 dBm)   0.5 (xstack.xm1 dg, 2.000 V)    19.3
ff_cold        270          40.0 -30.0j  2.137 (xstack.xm1 dg, 8.0 dBm)   -1.0 (xstack.xm1 dg, 2.002 V)   18.8
ff_cold        315          69.5 -36.8j  2.193 (xstack.xm1 dg, 8.0 dBm)   -1.0 (xstack.xm1 dg, 2.053 V)   18.4
ff_cold_hicap  matched      50.0 +0.0j   2.192 (xstack.xm1 dg, 8.0 dBm)   -2.5 (xstack.xm1 dg, 2.007 V)   19.8
ff_cold_hicap  0            100.0 +0.0j  2.700 (xstack.xm4 ds, 8.0 dBm)   -14.5 (xstack.xm4 ds, 2.052 V)  15.3
ff_cold_hicap  45           69.5 +36.8j  3.176 (xstack.xm4 ds, 8.0 dBm)   -14.5 (xstack.xm4 ds, 2.130 V)  13.8
ff_cold_hicap  90           40.0 +30.0j  2.920 (xstack.xm4 ds, 8.0 dBm)   -13.0 (xstack.xm4 ds, 2.091 V)  14.1
ff_cold_hicap  135          28.1 +14.9j  2.183 (xstack.xm1 dg, 8.0 dBm)   -5.5 (xstack.xm4 ds, 1.990 V)   18.4
ff_cold_hicap  180          25.0 +0.0j   2.130 (xdriver.xm1 gs, 8.0 dBm)  0.5 (xstack.xm1 dg, 2.015 V)    20.0
ff_cold_hicap  225          28.1 -14.9j  2.130 (xdriver.xm1 gs, 8.0 dBm)  -1.0 (xstack.xm1 dg, 2.018 V)   20.0
ff_cold_hicap  270          40.0 -30.0j  2.161 (xstack.xm1 dg, 8.0 dBm)   -2.5 (xstack.xm1 dg, 2.017 V)   19.3
ff_cold_hicap  315          69.5 -36.8j  2.214 (xstack.xm1 dg, 8.0 dBm)   -10.0 (xstack.xm4 ds, 2.013 V)  17.9
=============  ===========  ===========  ===============================  ==============================  =========================

Worst device at each drive, ff_cold (V, device, terminal pair; columns are the load's phase in degrees):

===========  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================
drive (dBm)  matched                   0                         45                        90                        135                       180                       225                       270                       315
===========  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================
-16.0        1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds
-14.5        1.571 xcompensator.xf ds  1.571 xcompensator.xf ds  1.598 xstack.xm4 ds       1.571 xcompensator.xf ds  1.571 xcompensator.xf ds  1.571 xcompensator.xf ds  1.570 xcompensator.xf ds  1.570 xcompensator.xf ds  1.571 xcompensator.xf ds
-13.0        1.572 xcompensator.xf ds  1.693 xstack.xm4 ds       1.752 xstack.xm4 ds       1.587 xstack.xm4 ds       1.572 xcompensator.xf ds  1.572 xcompensator.xf ds  1.572 xcompensator.xf ds  1.572 xcompensator.xf ds  1.572 xcompensator.xf ds
-11.5        1.574 xcompensator.xf ds  1.843 xstack.xm4 ds       1.915 xstack.xm4 ds       1.721 xstack.xm4 ds       1.574 xcompensator.xf ds  1.574 xcompensator.xf ds  1.574 xcompensator.xf ds  1.574 xcompensator.xf ds  1.621 xstack.xm4 ds
-10.0        1.577 xcompensator.xf ds  1.986 xstack.xm4 ds       2.085 xstack.xm4 ds       1.859 xstack.xm4 ds       1.577 xcompensator.xf ds  1.577 xcompensator.xf ds  1.577 xcompensator.xf ds  1.576 xcompensator.xf ds  1.706 xstack.xm4 ds
-8.5         1.580 xcompensator.xf ds  2.095 xstack.xm4 ds       2.235 xstack.xm4 ds       1.979 xstack.xm4 ds       1.580 xcompensator.xf ds  1.580 xcompensator.xf ds  1.580 xcompensator.xf ds  1.613 xstack.xm1 ds       1.764 xstack.xm4 ds
-7.0         1.617 xstack.xm2 ds       2.175 xstack.xm4 ds       2.362 xstack.xm4 ds       2.088 xstack.xm4 ds       1.585 xcompensator.xf ds  1.584 xcompensator.xf ds  1.600 xstack.xm1 ds       1.653 xstack.xm1 ds       1.818 xstack.xm3 ds
-5.5         1.676 xstack.xm2 ds       2.235 xstack.xm4 ds       2.469 xstack.xm4 ds       2.194 xstack.xm3 ds       1.658 xstack.xm2 ds       1.589 xcompensator.xf ds  1.641 xstack.xm1 ds       1.691 xstack.xm1 ds       1.863 xstack.xm3 ds
-4.0         1.758 xstack.xm1 dg       2.278 xstack.xm4 ds       2.551 xstack.xm4 ds       2.297 xstack.xm3 ds       1.730 xstack.xm3 ds       1.686 xdriver.xm2 ds      1.732 xstack.xm1 dg       1.790 xstack.xm1 dg       1.899 xstack.xm3 ds
-2.5         1.891 xstack.xm1 dg       2.309 xstack.xm4 ds       2.607 xstack.xm4 ds       2.373 xstack.xm3 ds       1.802 xstack.xm1 dg       1.802 xstack.xm1 dg       1.860 xstack.xm1 dg       1.915 xstack.xm1 dg       1.966 xstack.xm1 dg
-1.0         1.987 xstack.xm1 dg       2.330 xstack.xm4 ds       2.641 xstack.xm4 ds       2.419 xstack.xm3 ds       1.914 xstack.xm1 dg       1.897 xstack.xm1 dg       1.949 xstack.xm1 dg       2.002 xstack.xm1 dg       2.053 xstack.xm1 dg
0.5          2.048 xstack.xm1 dg       2.340 xstack.xm4 ds       2.661 xstack.xm4 ds       2.447 xstack.xm3 ds       1.990 xstack.xm1 dg       1.956 xstack.xm1 dg       2.000 xstack.xm1 dg       2.050 xstack.xm1 dg       2.103 xstack.xm1 dg
2.0          2.088 xstack.xm1 dg       2.349 xstack.xm4 ds       2.674 xstack.xm3 ds       2.465 xstack.xm3 ds       2.043 xstack.xm1 dg       1.995 xstack.xm1 dg       2.032 xstack.xm1 dg       2.079 xstack.xm1 dg       2.134 xstack.xm1 dg
3.5          2.115 xstack.xm1 dg       2.353 xstack.xm4 ds       2.684 xstack.xm3 ds       2.478 xstack.xm3 ds       2.081 xstack.xm1 dg       2.023 xstack.xm1 dg       2.054 xstack.xm1 dg       2.100 xstack.xm1 dg       2.155 xstack.xm1 dg
5.0          2.136 xstack.xm1 dg       2.358 xstack.xm4 ds       2.692 xstack.xm3 ds       2.489 xstack.xm3 ds       2.110 xstack.xm1 dg       2.045 xstack.xm1 dg       2.070 xstack.xm1 dg       2.115 xstack.xm1 dg       2.170 xstack.xm1 dg
6.5          2.152 xstack.xm1 dg       2.361 xstack.xm4 ds       2.700 xstack.xm3 ds       2.498 xstack.xm3 ds       2.134 xstack.xm1 dg       2.062 xstack.xm1 dg       2.083 xstack.xm1 dg       2.127 xstack.xm1 dg       2.183 xstack.xm1 dg
8.0          2.164 xstack.xm1 dg       2.362 xstack.xm4 ds       2.708 xstack.xm3 ds       2.507 xstack.xm3 ds       2.153 xstack.xm1 dg       2.076 xstack.xm1 dg       2.092 xstack.xm1 dg       2.137 xstack.xm1 dg       2.193 xstack.xm1 dg
===========  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================

Worst device at each drive, ff_cold_hicap (V, device, terminal pair; columns are the load's phase in degrees):

===========  ========================  ===================  ===================  ===================  ========================  ========================  ========================  ========================  ===================
drive (dBm)  matched                   0                    45                   90                   135                       180                       225                       270                       315
===========  ========================  ===================  ===================  ===================  ========================  ========================  ========================  ========================  ===================
-16.0        1.562 xcompensator.xf ds  1.867 xstack.xm4 ds  1.926 xstack.xm4 ds  1.752 xstack.xm4 ds  1.562 xcompensator.xf ds  1.562 xcompensator.xf ds  1.562 xcompensator.xf ds  1.562 xcompensator.xf ds  1.663 xstack.xm4 ds
-14.5        1.564 xcompensator.xf ds  2.052 xstack.xm4 ds  2.130 xstack.xm4 ds  1.920 xstack.xm4 ds  1.564 xcompensator.xf ds  1.564 xcompensator.xf ds  1.564 xcompensator.xf ds  1.563 xcompensator.xf ds  1.784 xstack.xm4 ds
-13.0        1.566 xcompensator.xf ds  2.230 xstack.xm4 ds  2.341 xstack.xm4 ds  2.091 xstack.xm4 ds  1.566 xcompensator.xf ds  1.565 xcompensator.xf ds  1.565 xcompensator.xf ds  1.565 xcompensator.xf ds  1.887 xstack.xm4 ds
-11.5        1.608 xstack.xm4 ds       2.358 xstack.xm4 ds  2.540 xstack.xm4 ds  2.253 xstack.xm4 ds  1.591 xstack.xm4 ds       1.568 xcompensator.xf ds  1.567 xcompensator.xf ds  1.567 xcompensator.xf ds  1.958 xstack.xm4 ds
-10.0        1.692 xstack.xm4 ds       2.450 xstack.xm4 ds  2.705 xstack.xm4 ds  2.393 xstack.xm4 ds  1.713 xstack.xm4 ds       1.570 xcompensator.xf ds  1.570 xcompensator.xf ds  1.593 xstack.xm1 ds       2.013 xstack.xm4 ds
-8.5         1.754 xstack.xm4 ds       2.519 xstack.xm4 ds  2.839 xstack.xm4 ds  2.519 xstack.xm4 ds  1.825 xstack.xm4 ds       1.573 xcompensator.xf ds  1.576 xstack.xm1 ds       1.632 xstack.xm4 ds       2.057 xstack.xm4 ds
-7.0         1.802 xstack.xm4 ds       2.572 xstack.xm4 ds  2.939 xstack.xm4 ds  2.627 xstack.xm4 ds  1.918 xstack.xm4 ds       1.647 xdriver.xm2 ds      1.647 xstack.xm1 dg       1.698 xstack.xm1 dg       2.091 xstack.xm4 ds
-5.5         1.838 xstack.xm4 ds       2.612 xstack.xm4 ds  3.012 xstack.xm4 ds  2.712 xstack.xm4 ds  1.990 xstack.xm4 ds       1.752 xdriver.xm2 ds      1.776 xstack.xm1 dg       1.824 xstack.xm1 dg       2.120 xstack.xm4 ds
-4.0         1.921 xstack.xm1 dg       2.641 xstack.xm4 ds  3.063 xstack.xm4 ds  2.774 xstack.xm4 ds  2.041 xstack.xm4 ds       1.843 xdriver.xm2 ds      1.891 xstack.xm1 dg       1.939 xstack.xm1 dg       2.142 xstack.xm4 ds
-2.5         2.007 xstack.xm1 dg       2.659 xstack.xm4 ds  3.098 xstack.xm4 ds  2.815 xstack.xm4 ds  2.074 xstack.xm4 ds       1.921 xstack.xm1 dg       1.970 xstack.xm1 dg       2.017 xstack.xm1 dg       2.154 xstack.xm4 ds
-1.0         2.062 xstack.xm1 dg       2.667 xstack.xm4 ds  3.114 xstack.xm4 ds  2.842 xstack.xm4 ds  2.097 xstack.xm4 ds       1.977 xstack.xm1 dg       2.018 xstack.xm1 dg       2.064 xstack.xm1 dg       2.160 xstack.xm4 ds
0.5          2.100 xstack.xm1 dg       2.672 xstack.xm4 ds  3.133 xstack.xm4 ds  2.862 xstack.xm4 ds  2.113 xstack.xm4 ds       2.015 xstack.xm1 dg       2.050 xstack.xm1 dg       2.093 xstack.xm1 dg       2.168 xstack.xm4 ds
2.0          2.127 xstack.xm1 dg       2.679 xstack.xm4 ds  3.142 xstack.xm4 ds  2.876 xstack.xm4 ds  2.124 xstack.xm4 ds       2.042 xstack.xm1 dg       2.072 xstack.xm1 dg       2.114 xstack.xm1 dg       2.176 xstack.xm4 ds
3.5          2.148 xstack.xm1 dg       2.685 xstack.xm4 ds  3.151 xstack.xm4 ds  2.888 xstack.xm4 ds  2.133 xstack.xm4 ds       2.063 xstack.xm1 dg       2.088 xstack.xm1 dg       2.130 xstack.xm1 dg       2.181 xstack.xm1 dg
5.0          2.166 xstack.xm1 dg       2.690 xstack.xm4 ds  3.159 xstack.xm4 ds  2.898 xstack.xm4 ds  2.146 xstack.xm1 dg       2.080 xstack.xm1 dg       2.102 xstack.xm1 dg       2.142 xstack.xm1 dg       2.194 xstack.xm1 dg
6.5          2.180 xstack.xm1 dg       2.694 xstack.xm4 ds  3.170 xstack.xm4 ds  2.909 xstack.xm4 ds  2.167 xstack.xm1 dg       2.095 xstack.xm1 dg       2.112 xstack.xm1 dg       2.152 xstack.xm1 dg       2.205 xstack.xm1 dg
8.0          2.192 xstack.xm1 dg       2.700 xstack.xm4 ds  3.176 xstack.xm4 ds  2.920 xstack.xm4 ds  2.183 xstack.xm1 dg       2.130 xdriver.xm1 gs      2.130 xdriver.xm1 gs      2.161 xstack.xm1 dg       2.214 xstack.xm1 dg
===========  ========================  ===================  ===================  ===================  ========================  ========================  ========================  ========================  ===================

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
13% (60 degrees: 0.61 and 9%; 51.5 degrees: about 0.5 and 16%). In the run below the local
loop's margin is 53.0 and 53.9 degrees and the kick overshoots 15.8 and 15.7%, so the time
response agrees with the smallest margin, the one that bias_loop_pm judges.

.. reference step results begin

Made by ``make reference-step`` at commit c8a0ab4, 2026-12-23 12:32 UTC, with the signed extracted netlist of bias, compensator, driver, stack and the schematics of every other block; signoff exited with tt: step 0, kick 0, loop 0; ss_hot: step 0, kick 0, loop 0.

======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======
corner  vbs step mV  overshoot up %  settles up ns  overshoot down %  settles down ns  stack gate ns  kick overshoot %  kick settles ns  main pm deg  main ugf MHz  local pm deg  local ugf MHz  local gm dB  pm_deg
======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======
tt      +7.547       0.16            3.35           0.17              3.44             43.4           15.8              1.18             61.8         805           53.0          398            9.9          53.0
ss_hot  +8.116       0.10            3.69           0.11              3.79             53.8           15.7              1.42             62.4         671           53.9          319            9.8          53.9
======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======

.. reference step results end

In the run above (commit c8a0ab4, the four core blocks extracted), the 10% reference step
moves vbs by 7.5-8.1 mV and settles within 2% in 3.35-3.79 ns with 0.1-0.2% overshoot: the
mirror's edge is slower than the loop, so this step shows that the reference settles, but not
the loop's damping. The kick into t does: vbs overshoots 15.8% at tt and 15.7% at ss_hot,
where a two-pole loop with the local loop's margin (53.0 and 53.9 degrees) overshoots 15.2%
and 14.3%, and with the main loop's 62 degrees about 7%. The time response agrees with the
smallest of the three margins, the one that the bench judges, within one and a half percent
of overshoot. The stack gate follows vbs through its feed within 2% in 43-54 ns. (With the
bias from its schematic, at commit 2854971: 12.9% and 13.3% of overshoot against 13.0% and
12.5% for the local loop's 55.3 and 55.8 degrees, and 31-38 ns at the stack gate.)

