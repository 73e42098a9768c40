Records outside CI
==================

Four make targets run the amplifier's benches where CI does not: at the crossings of the
specification's ranges that the locked corners leave out, over 32 mismatch samples at the two
fast corners, with the stack into a 2:1 VSWR load, and with the bias reference stepped in time
beside the loop bench's margins. Each target reruns everything that it
records and rewrites its own results below, headed by the make target, the commit and the
date of the run and by the netlist that was simulated (the schematic, or the extracted stack
once it is drawn). A run that fails is recorded as failed, with what signoff printed.

.. code-block:: sh

   make crossings   # 24 runs, about 45 s of wall time on 8 cores
   make mismatch    # 132 runs, about 2 minutes
   make vswr        # 18 runs, about 15 s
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

Made by ``make vswr`` at commit 4e461ea, 2026-12-23 01:03 UTC, with the signed extracted netlist of stack and the schematics of every other block; signoff exited with 1. The sweep runs from -10 to 12.5 dBm available drive in 1.5 dB steps.

=============  ===========  ===========  ============================  =====================  =====================
corner         phase (deg)  load (ohm)   vmax to 3 dB compression (V)  vmax, whole sweep (V)  drive at 1.98 V (dBm)
=============  ===========  ===========  ============================  =====================  =====================
ff_cold        matched      50.0 +0.0j   1.701 (xstack.xm1 dg)         2.331 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        0            100.0 +0.0j  2.189 (xstack.xm4 ds)         2.421 (xstack.xm1 dg)  3.5 (xstack.xm4 ds)
ff_cold        45           69.5 +36.8j  2.501 (xstack.xm4 ds)         2.688 (xstack.xm4 ds)  2.0 (xstack.xm4 ds)
ff_cold        90           40.0 +30.0j  2.343 (xstack.xm3 ds)         2.495 (xstack.xm3 ds)  5.0 (xstack.xm4 ds)
ff_cold        135          28.1 +14.9j  1.793 (xstack.xm1 dg)         2.252 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        180          25.0 +0.0j   2.012 (xstack.xm1 dg)         2.249 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        225          28.1 -14.9j  1.863 (xstack.xm1 dg)         2.304 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        270          40.0 -30.0j  1.667 (xstack.xm1 ds)         2.352 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold        315          69.5 -36.8j  1.781 (xstack.xm4 ds)         2.398 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold_hicap  matched      50.0 +0.0j   1.805 (xstack.xm4 ds)         2.415 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold_hicap  0            100.0 +0.0j  2.522 (xstack.xm4 ds)         2.675 (xstack.xm4 ds)  0.5 (xstack.xm4 ds)
ff_cold_hicap  45           69.5 +36.8j  2.959 (xstack.xm4 ds)         3.151 (xstack.xm4 ds)  0.5 (xstack.xm4 ds)
ff_cold_hicap  90           40.0 +30.0j  2.773 (xstack.xm4 ds)         2.906 (xstack.xm4 ds)  2.0 (xstack.xm4 ds)
ff_cold_hicap  135          28.1 +14.9j  2.048 (xstack.xm4 ds)         2.341 (xstack.xm1 dg)  9.5 (xstack.xm4 ds)
ff_cold_hicap  180          25.0 +0.0j   2.084 (xstack.xm1 dg)         2.336 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold_hicap  225          28.1 -14.9j  1.727 (xstack.xm1 dg)         2.386 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold_hicap  270          40.0 -30.0j  1.636 (xstack.xm4 ds)         2.432 (xstack.xm1 dg)  11.0 (xstack.xm1 dg)
ff_cold_hicap  315          69.5 -36.8j  2.020 (xstack.xm4 ds)         2.476 (xstack.xm1 dg)  5.0 (xstack.xm4 ds)
=============  ===========  ===========  ============================  =====================  =====================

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

