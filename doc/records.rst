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

Made by ``make crossings`` at commit e41e037, 2026-12-23 06:27 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with 0.

===============  =====================  ==========  ============  ==========  ========  ========  =======
row              figure                 limit       ss_rclow_hot  ff_hot_low  tt_cold   tt_hot    signoff
===============  =====================  ==========  ============  ==========  ========  ========  =======
main             ``tone.gain_db``       >= 15 dB    20.389        21.99       26.495    23.324    pass
s21              ``sp.s21_db``          >= 15 dB    20.3914       22.049      26.7278   23.3399   pass
op1db            ``pcomp.op1db_dbm``    >= 13 dBm   13.5849       14.5124     16.9016   15.5776   pass
pae              ``pcomp.pae_pct``      >= 15 %     16.586        19.1431     26.8561   21.3966   pass
vmax             ``pcomp.vmax_v``       <= 1.98 V   1.7889        1.7856      1.9251    1.891     pass
s11              ``sp.s11_max_db``      <= -8 dB    -20.721       -20.1317    -16.861   -16.3467  pass
rollett_k        ``sp.k_min``           >= 1        183.876       223.18      112.566   158.608   pass
rollett_delta    ``sp.delta_max``       <= 1        0.9806        0.9806      0.9783    0.9788    pass
pq               ``idle.pq_mw``         <= 180 mW   69.907        71.683      72.442    76.359    pass
model_agreement  ``model.p1db_err_db``  <= 0.5 dB   0.071         0.1582      0.3454    0.2295    pass
model_op1db      ``model.op1db_dbm``    >= 13 dBm   13.5139       14.3542     16.5562   15.3481   pass
ampm             ``pcomp.ampm_deg``     <= 8 deg    7.4597        5.8483      1.6588    3.0891    stretch
aclr             ``model.aclr_dbc``     <= -30 dBc  -31.9636      -32.3528    -31.2921  -31.9147  stretch
bias_loop_pm     ``loop.pm_deg``        >= 45 deg   51.569        54.0787     49.7849   52.939    pass
vmax_ramp        ``idle.vmax_ramp_v``   <= 1.98 V   1.7716        1.7259      1.8381    1.8078    pass
stack_vmax       ``stress.vmax_v``      <= 1.98 V   1.5644        1.6143      1.6115    1.6691    pass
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

Made by ``make mismatch`` at commit e41e037, 2026-12-23 06:28 UTC, 32 fixed-seed samples a corner, with the signed extracted netlist of stack and the schematics of every other block.

======  =============  ==============  ================  ======  ======  =======  =======
bench   corner         figure          without mismatch  min     max     sigma    samples
======  =============  ==============  ================  ======  ======  =======  =======
pcomp   ff_cold_hicap  ``vmax_v``      1.8594            1.848   1.929   0.019    32
pcomp   ff_cold_hicap  ``op1db_dbm``   17.9446           17.57   18.27   0.192    32
pcomp   ff_cold_hicap  ``vds1_amp_v``  0.6428            0.6093  0.6725  0.0177   32
pcomp   ff_cold_hicap  ``vds2_amp_v``  0.7227            0.6966  0.7437  0.0128   32
pcomp   ff_cold_hicap  ``vds3_amp_v``  0.6756            0.6492  0.7002  0.0129   32
pcomp   ff_cold_hicap  ``vds4_amp_v``  0.5792            0.5556  0.5978  0.0113   32
pcomp   ff_cold        ``vmax_v``      1.8434            1.834   1.932   0.0293   32
pcomp   ff_cold        ``op1db_dbm``   17.0312           16.26   17.35   0.262    32
pcomp   ff_cold        ``vds1_amp_v``  0.6529            0.5873  0.6823  0.0236   32
pcomp   ff_cold        ``vds2_amp_v``  0.733             0.6837  0.7536  0.0171   32
pcomp   ff_cold        ``vds3_amp_v``  0.5948            0.5481  0.6179  0.0163   32
pcomp   ff_cold        ``vds4_amp_v``  0.408             0.3742  0.4214  0.0109   32
stress  ff_cold_hicap  ``vmax_v``      1.8278            1.788   1.835   0.00769  32
stress  ff_cold        ``vmax_v``      1.7483            1.738   1.766   0.00698  32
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

Made by ``make vswr`` at commit e41e037, 2026-12-23 06:30 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with 1. The drive steps from -16.0 to 8.0 dBm available in 17 levels.

=============  ===========  ===========  ===============================  ==============================  =========================
corner         phase (deg)  load (ohm)   worst over the sweep (V)         first drive past 1.98 V (dBm)   into the load there (dBm)
=============  ===========  ===========  ===============================  ==============================  =========================
ff_cold        matched      50.0 +0.0j   2.292 (xdriver.xm2 ds, 8.0 dBm)  -2.5 (xdriver.xm2 ds, 2.057 V)  19.1
ff_cold        0            100.0 +0.0j  2.364 (xstack.xm4 ds, 8.0 dBm)   -10.0 (xstack.xm4 ds, 1.995 V)  16.1
ff_cold        45           69.5 +36.8j  2.714 (xstack.xm3 ds, 8.0 dBm)   -10.0 (xstack.xm4 ds, 2.088 V)  14.9
ff_cold        90           40.0 +30.0j  2.514 (xstack.xm3 ds, 8.0 dBm)   -8.5 (xstack.xm4 ds, 1.981 V)   15.2
ff_cold        135          28.1 +14.9j  2.295 (xdriver.xm2 ds, 8.0 dBm)  -2.5 (xdriver.xm2 ds, 2.059 V)  18.1
ff_cold        180          25.0 +0.0j   2.293 (xdriver.xm2 ds, 8.0 dBm)  -2.5 (xdriver.xm2 ds, 2.051 V)  19.0
ff_cold        225          28.1 -14.9j  2.286 (xdriver.xm2 ds, 8.0 dBm)  -2.5 (xdriver.xm2 ds, 2.038 V)  19.1
ff_cold        270          40.0 -30.0j  2.282 (xdriver.xm2 ds, 8.0 dBm)  -2.5 (xdriver.xm2 ds, 2.034 V)  18.7
ff_cold        315          69.5 -36.8j  2.285 (xdriver.xm2 ds, 8.0 dBm)  -2.5 (xdriver.xm2 ds, 2.046 V)  18.3
ff_cold_hicap  matched      50.0 +0.0j   2.227 (xdriver.xm2 ds, 8.0 dBm)  -4.0 (xdriver.xm2 ds, 2.084 V)  19.7
ff_cold_hicap  0            100.0 +0.0j  2.706 (xstack.xm4 ds, 8.0 dBm)   -14.5 (xstack.xm4 ds, 2.053 V)  15.4
ff_cold_hicap  45           69.5 +36.8j  3.182 (xstack.xm4 ds, 8.0 dBm)   -14.5 (xstack.xm4 ds, 2.123 V)  13.8
ff_cold_hicap  90           40.0 +30.0j  2.926 (xstack.xm4 ds, 8.0 dBm)   -13.0 (xstack.xm4 ds, 2.082 V)  14.1
ff_cold_hicap  135          28.1 +14.9j  2.231 (xdriver.xm2 ds, 8.0 dBm)  -5.5 (xstack.xm4 ds, 1.999 V)   18.5
ff_cold_hicap  180          25.0 +0.0j   2.229 (xdriver.xm2 ds, 8.0 dBm)  -4.0 (xdriver.xm2 ds, 2.082 V)  19.7
ff_cold_hicap  225          28.1 -14.9j  2.222 (xdriver.xm2 ds, 8.0 dBm)  -4.0 (xdriver.xm2 ds, 2.068 V)  19.8
ff_cold_hicap  270          40.0 -30.0j  2.217 (xdriver.xm2 ds, 8.0 dBm)  -4.0 (xdriver.xm2 ds, 2.061 V)  19.2
ff_cold_hicap  315          69.5 -36.8j  2.231 (xstack.xm1 dg, 8.0 dBm)   -10.0 (xstack.xm4 ds, 2.019 V)  18.0
=============  ===========  ===========  ===============================  ==============================  =========================

Worst device at each drive, ff_cold (V, device, terminal pair; columns are the load's phase in degrees):

===========  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================
drive (dBm)  matched                   0                         45                        90                        135                       180                       225                       270                       315
===========  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================
-16.0        1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds  1.569 xcompensator.xf ds
-14.5        1.570 xcompensator.xf ds  1.571 xcompensator.xf ds  1.600 xstack.xm4 ds       1.571 xcompensator.xf ds  1.570 xcompensator.xf ds  1.570 xcompensator.xf ds  1.570 xcompensator.xf ds  1.570 xcompensator.xf ds  1.570 xcompensator.xf ds
-13.0        1.572 xcompensator.xf ds  1.699 xstack.xm4 ds       1.753 xstack.xm4 ds       1.585 xstack.xm4 ds       1.572 xcompensator.xf ds  1.572 xcompensator.xf ds  1.572 xcompensator.xf ds  1.572 xcompensator.xf ds  1.572 xcompensator.xf ds
-11.5        1.574 xcompensator.xf ds  1.850 xstack.xm4 ds       1.918 xstack.xm4 ds       1.719 xstack.xm4 ds       1.574 xcompensator.xf ds  1.574 xcompensator.xf ds  1.574 xcompensator.xf ds  1.574 xcompensator.xf ds  1.627 xstack.xm4 ds
-10.0        1.577 xcompensator.xf ds  1.995 xstack.xm4 ds       2.088 xstack.xm4 ds       1.858 xstack.xm4 ds       1.577 xcompensator.xf ds  1.577 xcompensator.xf ds  1.576 xcompensator.xf ds  1.576 xcompensator.xf ds  1.711 xstack.xm4 ds
-8.5         1.580 xcompensator.xf ds  2.103 xstack.xm4 ds       2.241 xstack.xm4 ds       1.981 xstack.xm4 ds       1.580 xcompensator.xf ds  1.580 xcompensator.xf ds  1.579 xcompensator.xf ds  1.618 xstack.xm1 ds       1.770 xstack.xm3 ds
-7.0         1.674 xdriver.xm2 ds      2.183 xstack.xm4 ds       2.372 xstack.xm4 ds       2.091 xstack.xm4 ds       1.673 xdriver.xm2 ds      1.667 xdriver.xm2 ds      1.657 xdriver.xm2 ds      1.660 xstack.xm1 ds       1.825 xstack.xm3 ds
-5.5         1.800 xdriver.xm2 ds      2.243 xstack.xm4 ds       2.482 xstack.xm4 ds       2.207 xstack.xm3 ds       1.800 xdriver.xm2 ds      1.790 xdriver.xm2 ds      1.777 xdriver.xm2 ds      1.774 xdriver.xm2 ds      1.871 xstack.xm3 ds
-4.0         1.934 xdriver.xm2 ds      2.286 xstack.xm4 ds       2.564 xstack.xm4 ds       2.312 xstack.xm3 ds       1.937 xdriver.xm2 ds      1.926 xdriver.xm2 ds      1.911 xdriver.xm2 ds      1.908 xdriver.xm2 ds      1.923 xdriver.xm2 ds
-2.5         2.057 xdriver.xm2 ds      2.316 xstack.xm4 ds       2.619 xstack.xm4 ds       2.388 xstack.xm3 ds       2.059 xdriver.xm2 ds      2.051 xdriver.xm2 ds      2.038 xdriver.xm2 ds      2.034 xdriver.xm2 ds      2.046 xdriver.xm2 ds
-1.0         2.136 xdriver.xm2 ds      2.335 xstack.xm4 ds       2.650 xstack.xm4 ds       2.430 xstack.xm3 ds       2.138 xdriver.xm2 ds      2.133 xdriver.xm2 ds      2.123 xdriver.xm2 ds      2.119 xdriver.xm2 ds      2.128 xdriver.xm2 ds
0.5          2.172 xdriver.xm2 ds      2.345 xstack.xm4 ds       2.669 xstack.xm3 ds       2.457 xstack.xm3 ds       2.174 xdriver.xm2 ds      2.171 xdriver.xm2 ds      2.162 xdriver.xm2 ds      2.158 xdriver.xm2 ds      2.166 xdriver.xm2 ds
2.0          2.195 xdriver.xm2 ds      2.352 xstack.xm4 ds       2.681 xstack.xm3 ds       2.474 xstack.xm3 ds       2.196 xdriver.xm2 ds      2.194 xdriver.xm2 ds      2.186 xdriver.xm2 ds      2.182 xdriver.xm2 ds      2.187 xdriver.xm2 ds
3.5          2.219 xdriver.xm2 ds      2.358 xstack.xm4 ds       2.691 xstack.xm3 ds       2.486 xstack.xm3 ds       2.219 xdriver.xm2 ds      2.217 xdriver.xm2 ds      2.209 xdriver.xm2 ds      2.206 xdriver.xm2 ds      2.211 xdriver.xm2 ds
5.0          2.243 xdriver.xm2 ds      2.361 xstack.xm4 ds       2.699 xstack.xm3 ds       2.496 xstack.xm3 ds       2.245 xdriver.xm2 ds      2.243 xdriver.xm2 ds      2.236 xdriver.xm2 ds      2.232 xdriver.xm2 ds      2.235 xdriver.xm2 ds
6.5          2.268 xdriver.xm2 ds      2.363 xstack.xm4 ds       2.707 xstack.xm3 ds       2.505 xstack.xm3 ds       2.270 xdriver.xm2 ds      2.268 xdriver.xm2 ds      2.261 xdriver.xm2 ds      2.258 xdriver.xm2 ds      2.261 xdriver.xm2 ds
8.0          2.292 xdriver.xm2 ds      2.364 xstack.xm4 ds       2.714 xstack.xm3 ds       2.514 xstack.xm3 ds       2.295 xdriver.xm2 ds      2.293 xdriver.xm2 ds      2.286 xdriver.xm2 ds      2.282 xdriver.xm2 ds      2.285 xdriver.xm2 ds
===========  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================  ========================

Worst device at each drive, ff_cold_hicap (V, device, terminal pair; columns are the load's phase in degrees):

===========  ========================  ===================  ===================  ===================  ========================  ========================  ========================  ========================  ===================
drive (dBm)  matched                   0                    45                   90                   135                       180                       225                       270                       315
===========  ========================  ===================  ===================  ===================  ========================  ========================  ========================  ========================  ===================
-16.0        1.562 xcompensator.xf ds  1.866 xstack.xm4 ds  1.917 xstack.xm4 ds  1.741 xstack.xm4 ds  1.562 xcompensator.xf ds  1.562 xcompensator.xf ds  1.562 xcompensator.xf ds  1.562 xcompensator.xf ds  1.664 xstack.xm4 ds
-14.5        1.563 xcompensator.xf ds  2.053 xstack.xm4 ds  2.123 xstack.xm4 ds  1.909 xstack.xm4 ds  1.563 xcompensator.xf ds  1.563 xcompensator.xf ds  1.563 xcompensator.xf ds  1.563 xcompensator.xf ds  1.786 xstack.xm4 ds
-13.0        1.565 xcompensator.xf ds  2.234 xstack.xm4 ds  2.339 xstack.xm4 ds  2.082 xstack.xm4 ds  1.565 xcompensator.xf ds  1.565 xcompensator.xf ds  1.565 xcompensator.xf ds  1.565 xcompensator.xf ds  1.891 xstack.xm4 ds
-11.5        1.611 xstack.xm4 ds       2.367 xstack.xm4 ds  2.544 xstack.xm4 ds  2.249 xstack.xm4 ds  1.586 xstack.xm4 ds       1.567 xcompensator.xf ds  1.567 xcompensator.xf ds  1.567 xcompensator.xf ds  1.962 xstack.xm4 ds
-10.0        1.697 xstack.xm4 ds       2.460 xstack.xm4 ds  2.716 xstack.xm4 ds  2.396 xstack.xm4 ds  1.712 xstack.xm4 ds       1.624 xdriver.xm2 ds      1.612 xdriver.xm2 ds      1.599 xstack.xm1 ds       2.019 xstack.xm4 ds
-8.5         1.762 xstack.xm4 ds       2.529 xstack.xm4 ds  2.855 xstack.xm4 ds  2.529 xstack.xm4 ds  1.830 xstack.xm4 ds       1.733 xdriver.xm2 ds      1.717 xdriver.xm2 ds      1.706 xdriver.xm2 ds      2.064 xstack.xm4 ds
-7.0         1.859 xdriver.xm2 ds      2.582 xstack.xm4 ds  2.957 xstack.xm4 ds  2.641 xstack.xm4 ds  1.927 xstack.xm4 ds       1.855 xdriver.xm2 ds      1.837 xdriver.xm2 ds      1.828 xdriver.xm2 ds      2.100 xstack.xm4 ds
-5.5         1.980 xdriver.xm2 ds      2.622 xstack.xm4 ds  3.027 xstack.xm4 ds  2.725 xstack.xm4 ds  1.999 xstack.xm4 ds       1.977 xdriver.xm2 ds      1.960 xdriver.xm2 ds      1.951 xdriver.xm2 ds      2.128 xstack.xm4 ds
-4.0         2.084 xdriver.xm2 ds      2.646 xstack.xm4 ds  3.075 xstack.xm4 ds  2.785 xstack.xm4 ds  2.089 xdriver.xm2 ds      2.082 xdriver.xm2 ds      2.068 xdriver.xm2 ds      2.061 xdriver.xm2 ds      2.148 xstack.xm4 ds
-2.5         2.145 xdriver.xm2 ds      2.664 xstack.xm4 ds  3.108 xstack.xm4 ds  2.824 xstack.xm4 ds  2.148 xdriver.xm2 ds      2.143 xdriver.xm2 ds      2.132 xdriver.xm2 ds      2.128 xdriver.xm2 ds      2.160 xstack.xm4 ds
-1.0         2.157 xdriver.xm2 ds      2.671 xstack.xm4 ds  3.122 xstack.xm4 ds  2.849 xstack.xm4 ds  2.159 xdriver.xm2 ds      2.155 xdriver.xm2 ds      2.146 xdriver.xm2 ds      2.142 xdriver.xm2 ds      2.168 xstack.xm4 ds
0.5          2.147 xdriver.xm2 ds      2.675 xstack.xm4 ds  3.139 xstack.xm4 ds  2.868 xstack.xm4 ds  2.150 xdriver.xm2 ds      2.147 xdriver.xm2 ds      2.139 xdriver.xm2 ds      2.133 xdriver.xm2 ds      2.174 xstack.xm4 ds
2.0          2.152 xdriver.xm2 ds      2.683 xstack.xm4 ds  3.147 xstack.xm4 ds  2.882 xstack.xm4 ds  2.156 xdriver.xm2 ds      2.153 xdriver.xm2 ds      2.145 xdriver.xm2 ds      2.140 xdriver.xm2 ds      2.183 xstack.xm1 dg
3.5          2.167 xdriver.xm2 ds      2.690 xstack.xm4 ds  3.156 xstack.xm4 ds  2.893 xstack.xm4 ds  2.171 xdriver.xm2 ds      2.169 xdriver.xm2 ds      2.161 xdriver.xm2 ds      2.156 xdriver.xm2 ds      2.199 xstack.xm1 dg
5.0          2.186 xdriver.xm2 ds      2.696 xstack.xm4 ds  3.167 xstack.xm4 ds  2.904 xstack.xm4 ds  2.189 xdriver.xm2 ds      2.188 xdriver.xm2 ds      2.180 xdriver.xm2 ds      2.175 xdriver.xm2 ds      2.212 xstack.xm1 dg
6.5          2.206 xdriver.xm2 ds      2.700 xstack.xm4 ds  3.174 xstack.xm4 ds  2.916 xstack.xm4 ds  2.209 xdriver.xm2 ds      2.207 xdriver.xm2 ds      2.200 xdriver.xm2 ds      2.195 xdriver.xm2 ds      2.222 xstack.xm1 dg
8.0          2.227 xdriver.xm2 ds      2.706 xstack.xm4 ds  3.182 xstack.xm4 ds  2.926 xstack.xm4 ds  2.231 xdriver.xm2 ds      2.229 xdriver.xm2 ds      2.222 xdriver.xm2 ds      2.217 xdriver.xm2 ds      2.231 xstack.xm1 dg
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
loop's margin is 51.5 and 52.3 degrees and the kick overshoots 18.4 and 18.5%, so the time
response agrees with the smallest margin, the one that bias_loop_pm judges.

.. reference step results begin

Made by ``make reference-step`` at commit e41e037, 2026-12-23 06:32 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with tt: step 0, kick 0, loop 0; ss_hot: step 0, kick 0, loop 0.

======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======
corner  vbs step mV  overshoot up %  settles up ns  overshoot down %  settles down ns  stack gate ns  kick overshoot %  kick settles ns  main pm deg  main ugf MHz  local pm deg  local ugf MHz  local gm dB  pm_deg
======  ===========  ==============  =============  ================  ===============  =============  ================  ===============  ===========  ============  ============  =============  ===========  ======
tt      +7.547       0.17            2.98           0.17              3.08             42.8           18.4              1.03             59.2         914           51.5          438            9.3          51.5
ss_hot  +8.116       0.11            3.27           0.12              3.35             53.0           18.5              1.26             59.3         743           52.3          347            9.2          52.3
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

