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

Made by ``make crossings`` at commit cb713e4, 2026-12-23 05:28 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with 0.

===============  =====================  ==========  ============  ==========  ========  ========  =======
row              figure                 limit       ss_rclow_hot  ff_hot_low  tt_cold   tt_hot    signoff
===============  =====================  ==========  ============  ==========  ========  ========  =======
main             ``tone.gain_db``       >= 15 dB    19.657        21.315      25.983    22.631    pass
s21              ``sp.s21_db``          >= 15 dB    19.6862       21.3763     26.2139   22.6659   pass
op1db            ``pcomp.op1db_dbm``    >= 13 dBm   13.6689       14.5127     16.7788   15.5548   pass
pae              ``pcomp.pae_pct``      >= 15 %     17.544        19.9685     27.5123   22.23     pass
vmax             ``pcomp.vmax_v``       <= 1.98 V   1.7269        1.7145      1.7922    1.7721    pass
s11              ``sp.s11_max_db``      <= -8 dB    -21.5544      -21.9109    -17.8717  -17.007   pass
rollett_k        ``sp.k_min``           >= 1        292.378       342.794     173.288   243.655   pass
rollett_delta    ``sp.delta_max``       <= 1        0.9805        0.9805      0.9782    0.9786    pass
pq               ``idle.pq_mw``         <= 180 mW   63.47         65.174      65.701    69.247    pass
model_agreement  ``model.p1db_err_db``  <= 0.5 dB   0.1209        0.2058      0.4386    0.259     pass
model_op1db      ``model.op1db_dbm``    >= 13 dBm   13.548        14.3069     16.3402   15.2958   pass
ampm             ``pcomp.ampm_deg``     <= 8 deg    8.7625        7.2618      2.0579    5.0771    stretch
aclr             ``model.aclr_dbc``     <= -30 dBc  -31.6057      -32.3709    -31.5943  -31.8934  stretch
bias_loop_pm     ``loop.pm_deg``        >= 45 deg   54.8538       57.2478     52.7015   55.9309   pass
vmax_ramp        ``idle.vmax_ramp_v``   <= 1.98 V   1.7715        1.726       1.8379    1.8079    pass
stack_vmax       ``stress.vmax_v``      <= 1.98 V   1.6122        1.6696      1.668     1.7262    pass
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

Made by ``make mismatch`` at commit cb713e4, 2026-12-23 05:29 UTC, 32 fixed-seed samples a corner, with the signed extracted netlist of stack and the schematics of every other block.

======  =============  ==============  ================  ======  ======  ======  =======
bench   corner         figure          without mismatch  min     max     sigma   samples
======  =============  ==============  ================  ======  ======  ======  =======
pcomp   ff_cold_hicap  ``vmax_v``      1.8166            1.785   1.827   0.013   32
pcomp   ff_cold_hicap  ``op1db_dbm``   17.9111           17.44   18.13   0.189   32
pcomp   ff_cold_hicap  ``vds1_amp_v``  0.6394            0.5997  0.6622  0.0169  32
pcomp   ff_cold_hicap  ``vds2_amp_v``  0.7197            0.6885  0.7343  0.0125  32
pcomp   ff_cold_hicap  ``vds3_amp_v``  0.6717            0.641   0.6905  0.0125  32
pcomp   ff_cold_hicap  ``vds4_amp_v``  0.578             0.5494  0.5912  0.011   32
pcomp   ff_cold        ``vmax_v``      1.7904            1.705   1.806   0.0329  32
pcomp   ff_cold        ``op1db_dbm``   16.9372           16.27   17.25   0.248   32
pcomp   ff_cold        ``vds1_amp_v``  0.6443            0.5874  0.6741  0.0222  32
pcomp   ff_cold        ``vds2_amp_v``  0.7268            0.6839  0.7469  0.016   32
pcomp   ff_cold        ``vds3_amp_v``  0.5888            0.5482  0.6114  0.0154  32
pcomp   ff_cold        ``vds4_amp_v``  0.405             0.3754  0.4194  0.0104  32
stress  ff_cold_hicap  ``vmax_v``      1.8032            1.8     1.853   0.0218  32
stress  ff_cold        ``vmax_v``      1.8039            1.665   1.822   0.0525  32
======  =============  ==============  ================  ======  ======  ======  =======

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

Made by ``make vswr`` at commit cb713e4, 2026-12-23 05:31 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with 1. The drive steps from -16.0 to 8.0 dBm available in 17 levels.

=============  ===========  ===========  ===============================  ==============================  =========================
corner         phase (deg)  load (ohm)   worst over the sweep (V)         first drive past 1.98 V (dBm)   into the load there (dBm)
=============  ===========  ===========  ===============================  ==============================  =========================
ff_cold        matched      50.0 +0.0j   2.202 (xstack.xm1 dg, 8.0 dBm)   -1.0 (xdriver.xm2 ds, 1.988 V)  19.1
ff_cold        0            100.0 +0.0j  2.377 (xstack.xm4 ds, 8.0 dBm)   -8.5 (xstack.xm4 ds, 2.065 V)   16.6
ff_cold        45           69.5 +36.8j  2.733 (xstack.xm3 ds, 8.0 dBm)   -10.0 (xstack.xm4 ds, 2.039 V)  14.5
ff_cold        90           40.0 +30.0j  2.536 (xstack.xm3 ds, 8.0 dBm)   -7.0 (xstack.xm4 ds, 2.052 V)   15.8
ff_cold        135          28.1 +14.9j  2.182 (xstack.xm1 dg, 8.0 dBm)   -1.0 (xdriver.xm2 ds, 1.994 V)  18.2
ff_cold        180          25.0 +0.0j   2.144 (xdriver.xm2 ds, 8.0 dBm)  -1.0 (xdriver.xm2 ds, 1.985 V)  19.1
ff_cold        225          28.1 -14.9j  2.136 (xdriver.xm2 ds, 8.0 dBm)  0.5 (xdriver.xm2 ds, 2.018 V)   19.4
ff_cold        270          40.0 -30.0j  2.184 (xstack.xm1 dg, 8.0 dBm)   0.5 (xstack.xm1 dg, 2.058 V)    18.9
ff_cold        315          69.5 -36.8j  2.240 (xstack.xm1 dg, 8.0 dBm)   -1.0 (xstack.xm1 dg, 2.029 V)   18.4
ff_cold_hicap  matched      50.0 +0.0j   2.227 (xstack.xm1 dg, 8.0 dBm)   -2.5 (xdriver.xm2 ds, 2.034 V)  19.8
ff_cold_hicap  0            100.0 +0.0j  2.712 (xstack.xm4 ds, 8.0 dBm)   -14.5 (xstack.xm4 ds, 2.005 V)  15.1
ff_cold_hicap  45           69.5 +36.8j  3.192 (xstack.xm4 ds, 8.0 dBm)   -14.5 (xstack.xm4 ds, 2.079 V)  13.5
ff_cold_hicap  90           40.0 +30.0j  2.939 (xstack.xm4 ds, 8.0 dBm)   -13.0 (xstack.xm4 ds, 2.040 V)  13.8
ff_cold_hicap  135          28.1 +14.9j  2.211 (xstack.xm1 dg, 8.0 dBm)   -4.0 (xstack.xm4 ds, 2.027 V)   18.6
ff_cold_hicap  180          25.0 +0.0j   2.139 (xstack.xm1 dg, 8.0 dBm)   -2.5 (xdriver.xm2 ds, 2.033 V)  19.8
ff_cold_hicap  225          28.1 -14.9j  2.159 (xstack.xm1 dg, 8.0 dBm)   -2.5 (xdriver.xm2 ds, 2.016 V)  19.9
ff_cold_hicap  270          40.0 -30.0j  2.205 (xstack.xm1 dg, 8.0 dBm)   -2.5 (xdriver.xm2 ds, 2.009 V)  19.3
ff_cold_hicap  315          69.5 -36.8j  2.258 (xstack.xm1 dg, 8.0 dBm)   -10.0 (xstack.xm4 ds, 1.994 V)  17.8
=============  ===========  ===========  ===============================  ==============================  =========================

Worst device at each drive, ff_cold (V, device, terminal pair; columns are the load's phase in degrees):

===========  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================
drive (dBm)  matched                   0                         45                        90                        135                       180                       225                       270                       315
===========  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================
-16.0        1.607 xcompensator.xf ds  1.608 xcompensator.xf ds  1.608 xcompensator.xf ds  1.608 xcompensator.xf ds  1.607 xcompensator.xf ds  1.607 xcompensator.xf ds  1.607 xcompensator.xf ds  1.607 xcompensator.xf ds  1.607 xcompensator.xf ds
-14.5        1.609 xcompensator.xf ds  1.609 xcompensator.xf ds  1.609 xcompensator.xf ds  1.609 xcompensator.xf ds  1.609 xcompensator.xf ds  1.609 xcompensator.xf ds  1.609 xcompensator.xf ds  1.609 xcompensator.xf ds  1.609 xcompensator.xf ds
-13.0        1.611 xcompensator.xf ds  1.658 xstack.xm4 ds       1.714 xstack.xm4 ds       1.611 xcompensator.xf ds  1.611 xcompensator.xf ds  1.611 xcompensator.xf ds  1.611 xcompensator.xf ds  1.611 xcompensator.xf ds  1.611 xcompensator.xf ds
-11.5        1.614 xcompensator.xf ds  1.804 xstack.xm4 ds       1.873 xstack.xm4 ds       1.681 xstack.xm4 ds       1.614 xcompensator.xf ds  1.613 xcompensator.xf ds  1.613 xcompensator.xf ds  1.613 xcompensator.xf ds  1.613 xcompensator.xf ds
-10.0        1.617 xcompensator.xf ds  1.949 xstack.xm4 ds       2.039 xstack.xm4 ds       1.817 xstack.xm4 ds       1.617 xcompensator.xf ds  1.617 xcompensator.xf ds  1.616 xcompensator.xf ds  1.616 xcompensator.xf ds  1.679 xstack.xm4 ds
-8.5         1.621 xcompensator.xf ds  2.065 xstack.xm4 ds       2.194 xstack.xm4 ds       1.942 xstack.xm4 ds       1.621 xcompensator.xf ds  1.620 xcompensator.xf ds  1.620 xcompensator.xf ds  1.619 xcompensator.xf ds  1.744 xstack.xm4 ds
-7.0         1.626 xcompensator.xf ds  2.151 xstack.xm4 ds       2.325 xstack.xm4 ds       2.052 xstack.xm4 ds       1.626 xcompensator.xf ds  1.625 xcompensator.xf ds  1.625 xcompensator.xf ds  1.635 xstack.xm1 ds       1.800 xstack.xm3 ds
-5.5         1.678 xdriver.xm2 ds      2.216 xstack.xm4 ds       2.438 xstack.xm4 ds       2.156 xstack.xm3 ds       1.683 xdriver.xm2 ds      1.672 xdriver.xm2 ds      1.655 xdriver.xm2 ds      1.676 xstack.xm1 ds       1.849 xstack.xm3 ds
-4.0         1.790 xdriver.xm2 ds      2.265 xstack.xm4 ds       2.528 xstack.xm4 ds       2.267 xstack.xm3 ds       1.796 xdriver.xm2 ds      1.785 xdriver.xm2 ds      1.766 xdriver.xm2 ds      1.759 xdriver.xm2 ds      1.890 xstack.xm3 ds
-2.5         1.901 xdriver.xm2 ds      2.302 xstack.xm4 ds       2.594 xstack.xm4 ds       2.354 xstack.xm3 ds       1.907 xdriver.xm2 ds      1.896 xdriver.xm2 ds      1.878 xdriver.xm2 ds      1.871 xdriver.xm2 ds      1.921 xstack.xm3 ds
-1.0         1.988 xdriver.xm2 ds      2.329 xstack.xm4 ds       2.639 xstack.xm4 ds       2.417 xstack.xm3 ds       1.994 xdriver.xm2 ds      1.985 xdriver.xm2 ds      1.970 xdriver.xm2 ds      1.978 xstack.xm1 dg       2.029 xstack.xm1 dg
0.5          2.042 xstack.xm1 dg       2.344 xstack.xm4 ds       2.670 xstack.xm3 ds       2.456 xstack.xm3 ds       2.035 xdriver.xm2 ds      2.030 xdriver.xm2 ds      2.018 xdriver.xm2 ds      2.058 xstack.xm1 dg       2.109 xstack.xm1 dg
2.0          2.095 xstack.xm1 dg       2.356 xstack.xm4 ds       2.690 xstack.xm3 ds       2.481 xstack.xm3 ds       2.056 xdriver.xm2 ds      2.052 xdriver.xm2 ds      2.051 xstack.xm1 dg       2.104 xstack.xm1 dg       2.155 xstack.xm1 dg
3.5          2.134 xstack.xm1 dg       2.362 xstack.xm4 ds       2.704 xstack.xm3 ds       2.498 xstack.xm3 ds       2.088 xstack.xm1 dg       2.074 xdriver.xm2 ds      2.082 xstack.xm1 dg       2.133 xstack.xm1 dg       2.185 xstack.xm1 dg
5.0          2.162 xstack.xm1 dg       2.366 xstack.xm4 ds       2.715 xstack.xm3 ds       2.512 xstack.xm3 ds       2.126 xstack.xm1 dg       2.097 xdriver.xm2 ds      2.104 xstack.xm1 dg       2.155 xstack.xm1 dg       2.208 xstack.xm1 dg
6.5          2.184 xstack.xm1 dg       2.372 xstack.xm4 ds       2.725 xstack.xm3 ds       2.525 xstack.xm3 ds       2.157 xstack.xm1 dg       2.120 xdriver.xm2 ds      2.121 xstack.xm1 dg       2.171 xstack.xm1 dg       2.226 xstack.xm1 dg
8.0          2.202 xstack.xm1 dg       2.377 xstack.xm4 ds       2.733 xstack.xm3 ds       2.536 xstack.xm3 ds       2.182 xstack.xm1 dg       2.144 xdriver.xm2 ds      2.136 xdriver.xm2 ds      2.184 xstack.xm1 dg       2.240 xstack.xm1 dg
===========  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================

Worst device at each drive, ff_cold_hicap (V, device, terminal pair; columns are the load's phase in degrees):

===========  ========================  ===================  ===================  ===================  ========================  ========================  ========================  ========================  ===================
drive (dBm)  matched                   0                    45                   90                   135                       180                       225                       270                       315
===========  ========================  ===================  ===================  ===================  ========================  ========================  ========================  ========================  ===================
-16.0        1.602 xcompensator.xf ds  1.825 xstack.xm4 ds  1.882 xstack.xm4 ds  1.710 xstack.xm4 ds  1.602 xcompensator.xf ds  1.602 xcompensator.xf ds  1.601 xcompensator.xf ds  1.601 xcompensator.xf ds  1.624 xstack.xm4 ds
-14.5        1.603 xcompensator.xf ds  2.005 xstack.xm4 ds  2.079 xstack.xm4 ds  1.873 xstack.xm4 ds  1.604 xcompensator.xf ds  1.603 xcompensator.xf ds  1.603 xcompensator.xf ds  1.603 xcompensator.xf ds  1.742 xstack.xm4 ds
-13.0        1.606 xcompensator.xf ds  2.182 xstack.xm4 ds  2.285 xstack.xm4 ds  2.040 xstack.xm4 ds  1.606 xcompensator.xf ds  1.605 xcompensator.xf ds  1.605 xcompensator.xf ds  1.605 xcompensator.xf ds  1.852 xstack.xm4 ds
-11.5        1.608 xcompensator.xf ds  2.322 xstack.xm4 ds  2.486 xstack.xm4 ds  2.203 xstack.xm4 ds  1.608 xcompensator.xf ds  1.608 xcompensator.xf ds  1.608 xcompensator.xf ds  1.607 xcompensator.xf ds  1.934 xstack.xm4 ds
-10.0        1.665 xstack.xm4 ds       2.421 xstack.xm4 ds  2.656 xstack.xm4 ds  2.348 xstack.xm4 ds  1.671 xstack.xm4 ds       1.611 xcompensator.xf ds  1.611 xcompensator.xf ds  1.610 xcompensator.xf ds  1.994 xstack.xm4 ds
-8.5         1.734 xstack.xm4 ds       2.499 xstack.xm4 ds  2.800 xstack.xm4 ds  2.477 xstack.xm4 ds  1.786 xstack.xm4 ds       1.636 xdriver.xm2 ds      1.617 xdriver.xm2 ds      1.618 xstack.xm4 ds       2.043 xstack.xm4 ds
-7.0         1.789 xstack.xm4 ds       2.559 xstack.xm4 ds  2.910 xstack.xm4 ds  2.593 xstack.xm4 ds  1.886 xstack.xm4 ds       1.740 xdriver.xm2 ds      1.719 xdriver.xm2 ds      1.705 xdriver.xm2 ds      2.083 xstack.xm4 ds
-5.5         1.850 xdriver.xm2 ds      2.603 xstack.xm4 ds  2.994 xstack.xm4 ds  2.686 xstack.xm4 ds  1.966 xstack.xm4 ds       1.848 xdriver.xm2 ds      1.827 xdriver.xm2 ds      1.815 xdriver.xm2 ds      2.113 xstack.xm4 ds
-4.0         1.952 xdriver.xm2 ds      2.636 xstack.xm4 ds  3.056 xstack.xm4 ds  2.758 xstack.xm4 ds  2.027 xstack.xm4 ds       1.952 xdriver.xm2 ds      1.933 xdriver.xm2 ds      1.923 xdriver.xm2 ds      2.139 xstack.xm4 ds
-2.5         2.034 xdriver.xm2 ds      2.659 xstack.xm4 ds  3.095 xstack.xm4 ds  2.812 xstack.xm4 ds  2.069 xstack.xm4 ds       2.033 xdriver.xm2 ds      2.016 xdriver.xm2 ds      2.009 xdriver.xm2 ds      2.158 xstack.xm4 ds
-1.0         2.061 xdriver.xm2 ds      2.669 xstack.xm4 ds  3.125 xstack.xm4 ds  2.847 xstack.xm4 ds  2.098 xstack.xm4 ds       2.059 xdriver.xm2 ds      2.047 xdriver.xm2 ds      2.070 xstack.xm1 dg       2.170 xstack.xm4 ds
0.5          2.108 xstack.xm1 dg       2.679 xstack.xm4 ds  3.139 xstack.xm4 ds  2.870 xstack.xm4 ds  2.117 xstack.xm4 ds       2.038 xdriver.xm2 ds      2.065 xstack.xm1 dg       2.113 xstack.xm1 dg       2.177 xstack.xm4 ds
2.0          2.144 xstack.xm1 dg       2.689 xstack.xm4 ds  3.153 xstack.xm4 ds  2.889 xstack.xm4 ds  2.132 xstack.xm4 ds       2.057 xstack.xm1 dg       2.095 xstack.xm1 dg       2.141 xstack.xm1 dg       2.191 xstack.xm1 dg
3.5          2.172 xstack.xm1 dg       2.696 xstack.xm4 ds  3.166 xstack.xm4 ds  2.902 xstack.xm4 ds  2.144 xstack.xm4 ds       2.083 xstack.xm1 dg       2.117 xstack.xm1 dg       2.163 xstack.xm1 dg       2.213 xstack.xm1 dg
5.0          2.194 xstack.xm1 dg       2.702 xstack.xm4 ds  3.175 xstack.xm4 ds  2.915 xstack.xm4 ds  2.166 xstack.xm1 dg       2.105 xstack.xm1 dg       2.134 xstack.xm1 dg       2.180 xstack.xm1 dg       2.230 xstack.xm1 dg
6.5          2.212 xstack.xm1 dg       2.706 xstack.xm4 ds  3.184 xstack.xm4 ds  2.928 xstack.xm4 ds  2.192 xstack.xm1 dg       2.124 xstack.xm1 dg       2.148 xstack.xm1 dg       2.193 xstack.xm1 dg       2.245 xstack.xm1 dg
8.0          2.227 xstack.xm1 dg       2.712 xstack.xm4 ds  3.192 xstack.xm4 ds  2.939 xstack.xm4 ds  2.211 xstack.xm1 dg       2.139 xstack.xm1 dg       2.159 xstack.xm1 dg       2.205 xstack.xm1 dg       2.258 xstack.xm1 dg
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
13% (60 degrees: 0.61 and 9%).

.. reference step results begin

Made by ``make reference-step`` at commit cb713e4, 2026-12-23 05:33 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with tt: step 0, kick 0, loop 0; ss_hot: step 0, kick 0, loop 0.

======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======
corner  vbs step mV  overshoot up %  settles up ns  overshoot down %  settles down ns  stack gate ns  kick overshoot %  kick settles ns  main pm deg  main ugf MHz  local pm deg  local ugf MHz  local gm dB  pm_deg
======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======
tt      +7.547       0.17            3.00           0.18              3.10             41.4           14.1              0.93             64.6         1095          54.4          449            9.2          54.4
ss_hot  +8.116       0.11            3.29           0.12              3.38             51.3           14.4              1.15             64.6         879           55.1          353            9.2          55.1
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

