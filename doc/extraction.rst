Extraction of the drawn stack
=============================

``layout/stack.py`` draws the stack (``make gds``: ``build/gds/stack.gds`` and the well
areas in ``build/gds/stack.wells.json``). ``make netlist`` has Magic extract it with
capacitance only (``signoff extract``, parasitics "c") and ``layout/extract.py`` turns that
extraction into the signed netlist ``build/netlist/stack.spice``, which every bench
simulates (``extracted`` in ``signoff/stack.toml`` and ``signoff/homstack.toml``).

.. image:: stack_layout.png

The block is 9,974 um2 (budget 60,000 um2): four equal nfet_01v8 of 600 um in 150 fingers
(three rows of 50), each in a p-well inside its own deep n-well and n-well ring, body
strapped to source and ring to drain on metal 1; C2..C4 on one ground plate of metal 3 and
the gate to drain MIMs, each drawn as one plate of the size that ``circuits/stack.sp``
writes (the script reads the sizes there); the four res_high_po feeds above the devices.
Magic and KLayout find no violation, and lvs matches 14 devices and 10 ports.

The well junctions
------------------

lvs refuses the pw2dn and ps2dn diodes in the stack's schematic: "the schematic holds ideal
elements, which can't be drawn" (first found on a four-finger device in its wells). Magic's
SKY130 rules extract no pw2dn device and ps2dn only under the photodiode layer, and give the
wells as plain capacitors instead. The eight junctions therefore stand in a schematic-only
leaf, ``circuits/wells.sp``, beside the stack in ``circuits/pa.sp`` and the stress deck,
at the areas that the layout script prints:

====================  =========  =========
junction, per device  area um2   perim um
====================  =========  =========
pw2dn (ring's hole)   529.6      92.9
ps2dn (ring outline)  670.7      104.3
====================  =========  =========

The stack's inner nodes n1-n3 are ports, labelled on metal 3.

Magic's well terms
------------------

``sky130A.tech`` (extract section, nominal variant) gives three well capacitances, read by
``layout/extract.py`` from the kit's file:

- ``defaultareacap dnwell dwell 120``: deep n-well to substrate, 120 aF/um2.
- ``defaultareacap nwell well dnwell dwell 120``: n-well to substrate where it is not over
  the deep n-well, 120 aF/um2 (the ring's 0.4 um overhang).
- ``defaultoverlap pwell well dnwell dwell 120``: p-well to deep n-well, 120 aF/um2.

No perimeter term is given for the wells. Magic's p-well inside a deep n-well is the whole
hole of the n-well ring (an empty ring with no tap inside extracts the same area), so each
term is one of the drawn areas times 120 aF/um2. Rings of 4x4, 8x4 and 8x8 um, and a ring
with 0.8 um of overhang, confirm it: what is left after the terms is 0.36 to 0.74 fF, the
fringe of the ring's metal.

One device, four fingers of 1 um (``layout/stack.py --one``)
------------------------------------------------------------

``d`` drain and ring, ``s`` source and p-well, ``g`` gate, ``sub`` a substrate tap.

==========  ========  ========  =======  ================================================
net pair    Magic fF  wells fF  kept fF  well term
==========  ========  ========  =======  ================================================
d g         0.61      0         0.61
d s         5.13      2.66      2.47     p-well to deep n-well, 22.2 um2
d sub       8.11      6.90      1.22     deep n-well 46.0 um2, n-well outside it 11.5 um2
g s         0.89      0         0.89
g sub       0.28      0         0.28
all         15.02     9.56      5.46
==========  ========  ========  =======  ================================================

The source has no capacitor to the substrate: Magic books an isolated p-well as if it were
substrate, and the net that holds the p-well comes out with a negative capacitance to the
substrate, which Magic clamps to zero on a net of its own (its .ext file gives the source
0 aF). Shapes of other nets over the p-well couple to it at Magic's overlap values; the
negative term comes from the shapes of the p-well's own net (the stack's section below).

signoff refuses this correct subtraction on the one-device cell: 5.46 fF kept is under half
of Magic's 15.02 fF. On the stack the kept share is 50.07% and the rule passes.

The stack
---------

In the stack the source of M2, M3 and M4 is the drain of the device below, so the p-well's
negative term is summed with a drain and is not clamped: n1-n3 to ground would come out
2.9 fF under zero after the three well terms.

The p-well term is not a product of areas and Magic's overlap values. Extractions of test
cells with Magic 8.3.629 (a 20 x 20 um ring whose p-well is tied to a metal 3 plate outside
the wells, so that nothing is clamped) show where it comes from:

- A floating poly, li or metal 1 shape over the p-well couples to it at Magic's overlap
  values and takes only 0.03 to 0.1 fF off the p-well's net to the substrate, the same for
  all three layers (the fringe of the net's own tap that the shape now covers). Metal 3 and
  metal 4 take nothing off.
- The same shapes tied to the p-well's net leave no negative term.
- A device in its wells, 20 fingers of 4 um, has 1.04 fF less from its source to the
  substrate with the p-well on the source than the two nets apart. The term grows with the
  fingers (0.63 fF for 10) and with their width (0.72, 1.14 and 1.84 fF at 2, 4 and 8 um).
- An n-diffusion island of 16 um2 tied to the p-well's net takes 0.30 fF off it, a floating
  one 0.05 fF.

It comes from the shapes of the p-well's own net, its source diffusion, li and metal 1, over
the p-well, through Magic's fringe accounting. ``layout/extract.py`` therefore measures it
on the drawn layout: it writes a copy with the metal 1 contacts over every p-tap inside a
p-well taken out and a label ``pwell1``..``pwell4`` on each p-well's tap (in
``build/netlist/pwell_cut/``), has Magic extract that copy with capacitance only, merges
each p-well back into the net of the fingers it holds, and takes the capacitance between
each body net and ground from Magic's. The shapes are the same in both extractions; only
the p-well's booking differs. On the stack the terms are -7.72 fF on n1, -7.74 fF on n2
and -7.74 fF on n3.

The script checks the term on the top device's body against the old estimate, n3 less out
after the well terms (-7.84 fF; the devices are equal, and out has no p-well of the stack),
and stops when the two differ by more than 1 fF. A metal 3 drain exit on out drawn 15 um
longer raises Magic's out to ground from 85.46 to 86.82 fF; the estimate alone would take
that 1.36 fF off the p-well term of n1-n3 as well (each kept 1.36 fF higher). The measured
terms stay at -7.72 and -7.74 fF and the check stops the script: "the p-well term on n3,
-7.74 fF, differs from n3 less out, -9.19 fF, by more than 1 fF". Drawn 5 um longer
(+0.44 fF) the exit leaves n1-n3 as they were and out keeps 5.42 fF. ``tests/test_extract.py``
runs both cases on a small stack written in ``tests/cases/extract_*``.

The MIM plates
--------------

The capm of each cap_mim_m3_1 lies between its metal 3 bottom plate and its metal 4 top
plate, under all of the top plate, so the two metals have no capacitance of their own apart
from the MIM. Magic's extract section orders the MIM planes after every metal, so Magic
books the metal 4 over metal 3 (``defaultoverlap allm4 metal4 allm3 metal3 84.03``) and the
fringe of the plate's edges onto the bottom plate (``defaultsideoverlap allm4 metal4 allm3
metal3 70.52``) beside the MIM device. The kit's model is already the whole capacitance
between the terminals, ca (w + dw)(l + dw) plus cp on the perimeter, so the signed netlist
counted each plate twice.

``layout/extract.py`` takes out, for each drawn capm, the metal 4 over it and over its
bottom plate at 84.03 aF/um2, and the fringe of each metal 4 edge inside the capm as Magic
computes it: over the bottom plate's metal 3 from d1 to d2 beyond the edge, the share
0.6366 (atan(0.02 x 84.03 x d2) - atan(0.02 x 84.03 x d1)) of 70.52 aF/um, out to the
first metal 4 or the 8 um side halo. Both values and the halo are read from the kit's
``sky130A.tech``; 0.6366 atan(0.02 c d) is Magic's own fall-off of the fringe with distance. Against Magic on lone MIMs as ``layout/stack.py`` draws them:

======================================================  =========  ========
cell                                                    script fF  Magic fF
======================================================  =========  ========
10 x 10 um, metal 3 0.2 um beyond the capm              8.77       8.77
10 x 10 um, metal 3 1.0 um beyond                       9.67       9.67
10 x 10 um, metal 3 12 um beyond, metal 4 2.39 um off   10.27      10.27
36 x 36 um, metal 3 0.2 (left, top), 2.0, 30 um beyond  112.91     112.91
======================================================  =========  ========

The extraction gives no position, so each extracted MIM takes the term of a drawn capm of
its size; MIMs of one size must carry the same term within 0.05 fF, or the script stops.
The terms the script prints for the stack (C2..C4 at 36, 16 and 10 um):

=====  ========  =========  ==========  =========  =================
MIM    nets      w x l um   overlap fF  fringe fF  Magic's pair, fF
=====  ========  =========  ==========  =========  =================
C2     g2 gnd    36 x 36    106.57      6.17       122.31
C3     g3 gnd    16 x 16    20.49       3.91       30.68
C4     g4 gnd    10 x 10    7.77        2.08       16.27
CF2    g2 n2     5 x 5      1.80        0.51       28.56
CF3    g3 n3     5 x 5      1.80        0.51       28.56
CF4    g4 out    5 x 5      1.80        0.51       28.56
=====  ========  =========  ==========  =========  =================

What stays on each gate to ground, 9.57, 6.29 and 6.41 fF, is the gate route and the fringe
of the plate's edges to the substrate beyond the metal 3, which is ground in this stack: with
the routes taken out of a copy of the stack, Magic gives C2's plate 116.52 fF to ground
against 112.74 fF of plate terms.

Per-net table
-------------

Magic's extraction, each term taken out and what the signed netlist keeps, in fF:

==========  ========  ========  ==========  ======  =======  ==========
net pair    Magic     wells     p-well      MIM     kept     kept before
==========  ========  ========  ==========  ======  =======  ==========
gnd n1      246.35    144.04    -7.72       0       110.03   110.15
gnd n2      77.63     80.48     -7.74       0       4.89     4.98
gnd n3      77.62     80.48     -7.74       0       4.89     4.98
gnd out     85.46     80.48     0           0       4.98     4.98
n1 n2       169.91    63.56     0           0       106.35   106.35
n2 n3       169.91    63.56     0           0       106.35   106.35
n3 out      169.91    63.56     0           0       106.35   106.35
g2 gnd      122.31    0         0           112.74  9.57     122.31
g3 gnd      30.68     0         0           24.39   6.29     30.68
g4 gnd      16.27     0         0           9.85    6.41     16.27
gnd in      35.04     0         0           0       35.04    35.04
g2 n1       32.66     0         0           0       32.66    32.66
g2 n2       28.56     0         0           2.30    26.26    28.56
g3 n2       32.67     0         0           0       32.67    32.67
g3 n3       28.56     0         0           2.30    26.25    28.56
g4 n3       32.67     0         0           0       32.67    32.67
g4 out      28.56     0         0           2.30    26.25    28.56
in n1       26.02     0         0           0       26.02    26.02
all         1415.59   576.14    -23.20      153.89  708.76   862.95
==========  ========  ========  ==========  ======  =======  ==========

"kept before" is the netlist with the p-well term taken as n3 less out on n1-n3 and the MIM
plates kept. Pairs under 1 fF are left out of the table; the script prints them all. n1 to
ground keeps M1's drain to source wiring, since M1's source is ground.

Each inner node's capacitance, the sum of every capacitor on it, against the estimate that
the schematic carried before the layout:

=====  ================  ==========  ================  ==============
node   signed netlist    of it, gnd  before            old estimate
=====  ================  ==========  ================  ==============
n1     275.1 fF          110.0 fF    275.2, 110.2 fF   20 fF to gnd
n2     276.5 fF          4.9 fF      278.9, 5.0 fF     20 fF to gnd
n3     276.5 fF          4.9 fF      278.9, 5.0 fF     20 fF to gnd
out    137.6 fF          5.0 fF      139.9, 5.0 fF     50 fF to gnd
g2     69.1 fF           9.6 fF      184.2, 122.3 fF
g3     65.8 fF           6.3 fF      92.5, 30.7 fF
g4     65.5 fF           6.4 fF      77.6, 16.3 fF
=====  ================  ==========  ================  ==============

Most of it is the finger straps of each device, 106 fF from drain to source on li and
metal 1 (150 fingers, 4 um each), and the gate's 26 to 33 fF to each of its drain and
source.

The signed netlist keeps 708.76 fF of Magic's 1415.59 fF, 50.07%. signoff's pex takes it
("708.8 fF and 0 resistors of wiring"), 1.0 fF over its half of Magic's capacitance. The
plate terms grow with C2..C4 and Magic's total grows by as much, while the kept wiring does
not: C2 at 38 um instead of 36 um adds about 12 fF to both and the kept share falls under
half.

stack_vmax on the extraction
----------------------------

stress on the signed netlist (C2..C4 at 36, 16 and 10 um), limit 1.98 V, before the two
changes, with the measured p-well term, and with the MIM plates taken out as well:

=============  ===========  ===========  ===========
corner         before       p-well       MIM plates
=============  ===========  ===========  ===========
tt             1.6348 V     1.6348 V     1.6352 V
ss_hot         1.6951 V     1.6951 V     1.6952 V
ss_cold        1.7388 V     1.7388 V     1.7391 V
ff_cold        1.7186 V     1.7187 V     1.7034 V
ff_cold_hicap  1.9524 V     1.9525 V     1.9157 V
=============  ===========  ===========  ===========

pcomp on the whole amplifier with the same three netlists:

==============================  ==========  ==========  ==========
ss_hot, ff_cold_hicap           before      p-well      MIM plates
==============================  ==========  ==========  ==========
op1db, ss_hot                   14.169 dBm  14.169 dBm  14.081 dBm
pae, ss_hot                     21.996 %    21.995 %    21.648 %
vmax, ss_hot                    1.5875 V    1.5875 V    1.5867 V
gain, ss_hot                    20.404 dB   20.405 dB   20.344 dB
op1db, ff_cold_hicap            17.354 dBm  17.354 dBm  17.288 dBm
pae, ff_cold_hicap              31.739 %    31.739 %    31.382 %
vmax, ff_cold_hicap             1.8884 V    1.8885 V    1.8537 V
gain, ff_cold_hicap             27.225 dB   27.225 dB   27.184 dB
==============================  ==========  ==========  ==========

With the plates counted once C2 is 112 fF smaller in the netlist, about 4% of its
2.6 pF, and the division moves from M4 toward M1 and M2: at ff_cold_hicap pcomp's Vds
amplitudes at P1dB go from 0.542, 0.626, 0.656 and 0.604 V to 0.548, 0.632, 0.650 and 0.584 V
for M1-M4.

With the committed sizes (C2..C4 at 36, 15 and 9.5 um, re-sized on the extraction) the signed
netlist keeps 708.60 fF of Magic's 1411.75 fF (50.2%), and ``signoff run signoff/stack.toml``
at commit 115a983 gives stack_vmax 1.6345, 1.6941, 1.7383, 1.7007 and 1.8049 V at tt, ss_hot,
ss_cold, ff_cold and ff_cold_hicap.

Folded fingers
--------------

Magic gives one device a finger, 600 in all. The signed netlist folds each device's fingers
into one instance named xm1-xm4 (nf 150, w 600 um, the fingers' drain and source areas and
perimeters summed: ad 99, as 102.5 um2, pd 649.5, ps 675.2 um) and keeps every capacitor.
Compared once with ``extract.py --per-finger``, stress alone on one core, with C2..C4 at 36, 16
and 11 um, before the re-size and before the two changes above:

=============  ==================  ==================  ==========================
corner         folded vmax_v       per finger vmax_v   CPU, folded / per finger
=============  ==================  ==================  ==========================
tt             1.6718 V            1.6957 V            8 s / 175 s
ff_cold_hicap  2.0832 V            2.0522 V            7 s / 181 s
=============  ==================  ==================  ==========================

The folded netlist reads 24 mV low at tt and 31 mV high at ff_cold_hicap, both at M4's
drain to source.

Planted fault
-------------

``tests/faults/m4_body_strap_open.patch`` draws M4's tap strips without the contacts from
their li to the metal 1 source bus. lvs fails: "in the layout, port n3 lacks 1 nfet_01v8
body; unmatched nets of the layout: well@(103.18,-2.35)".

The driver and the compensator: the half rule before drawing
------------------------------------------------------------

signoff refuses a signed netlist that keeps under half of Magic's capacitance, and the
refusal stops every bench that simulates the block (design review R39), so each block's share
was worked out from its schematic sizes before it was drawn, with the stack's own extraction
as the scale: 120 aF/um2 for each well term (above), the stack's 106 fF of drain to source
straps for 600 um in 4 um fingers (about 0.18 fF an um of width), 26-33 fF from a 600 um
gate to each of its drain and source, and 84.03 aF/um2 of metal 4 over metal 3 under a MIM's
top plate. Each deep n-well is drawn at its own device's size, in rows as the stack's are.

=====================================  ================  ===============
estimate, fF                           compensator       driver
=====================================  ================  ===============
device in wells                        xf, 1000 um lvt   xm2, 360 um
its rows, hole, deep n-well (um2)      4 x 50, 792, 912  3 x 40, 369, 452
well terms taken out                   210               103
device wiring kept                     about 370         about 120
bypass MIM plate terms                 207 (50 x 50 um)  49 (about 1.2 pF)
share, bypass plates kept              about 73%         about 64%
share, bypass plates taken out         about 47%         about 56%
=====================================  ================  ===============

The choice that follows: ``layout/extract.py`` keeps the plate terms of the bypass MIMs (the
compensator's xctap from tap to ground, the driver's cascode-gate bypass), named by its
``--keep-plates`` option, and says so in the table it prints. A bypass capacitor counted about
4% high (Magic's plate terms beside the kit's model) moves no figure; a signal MIM (the stack's
C2..C4 and the gate to drain MIMs) still has its plates taken out. Without that choice the
compensator, whose capacitor device carries no drain to source wiring (both are ``tap``), falls
under half. Each MIM's top plate is reached by via3 to a metal 4 strap, as ``layout/stack.py``
draws them. The estimates are checked against the drawn blocks below.

The drawn compensator
---------------------

``layout/compensator.py`` draws the compensator from the sizes in ``circuits/compensator.sp``
(``make gds``), 117.48 x 50.53 um, 5,935 um2: left to right the 50 x 50 um bypass MIM xctap,
the capacitor device xmc on the substrate (190 fingers of 5 um, l 0.5 um, five rows, each
row's drain bus tied to the next source bus on metal 1, a 1.7 um source collector with a via
stack to the MIM's top plate), the three res_high_po (xrs, xrb, xra), and the low-Vt follower
xf in its own p-well, deep n-well and ring (200 fingers of 5 um, five rows), in the same
orientation and row pitch as xmc. No metal 3 runs over xmc's gates: a tap plate there added
35 fF from the stack gate to tap (Magic, 143.5 against 108.2 fF). The MIM sits beside the
devices: rule capm.10 (no capm over diffusion, poly, li or metal 1) is in the kit's
``sky130A.lydrc`` though neither signoff's deck nor Magic checks it. Magic and KLayout DRC and
lvs pass (``signoff run signoff/compensator.toml``: 11 devices, 6 nets).

.. image:: compensator_layout.png

The follower's wells as drawn (``circuits/compensator_wells.sp``, printed by the script):

=========================  =========  =========  ==================
junction                   area um2   perim um   schematic estimate
=========================  =========  =========  ==================
pw2dn (ring's hole)        797.35     117.10     2100 um2
ps2dn (ring outline)       972.98     128.54     3500 um2
=========================  =========  =========  ==================

``make netlist`` at commit 5e0b837 (``layout/extract.py ... --keep-plates xctap``):

==========  ========  ========  =======  =================================================
net pair    Magic fF  wells fF  kept fF  what it is
==========  ========  ========  =======  =================================================
gnd tap     247.13    0         247.13   xctap's plate terms (206.87 + 5.15 fF), kept
in tap      108.15    0         108.15   xmc's gate to its source and drain straps
shift vdrv  268.77    95.68     173.09   the follower's drain to source straps; p-well term
gnd vdrv    121.49    116.76    4.73     deep n-well and the ring's overhang
shift vbs   47.27     0         47.27    the follower's gate to its source
gnd in      41.67     0         41.67    xmc's gate bars and the in route
vbs vdrv    37.13     0         37.13    the follower's gate to its drain
all         873.89    212.44    661.45   75.7% kept
==========  ========  ========  =======  =================================================

Pairs under 1 fF are left out (the script prints them). The well terms came to 212 fF
against the 210 fF estimated before drawing, the kept share to 75.7% against about 73%.
Without the bypass's plate terms the share would be 414 / 874 = 47%, under half, as
estimated: the choice to keep them is what lets signoff take the folded netlist. shift holds
the follower's p-well and is no device's drain, so Magic clamps its negative p-well term at
zero and gives shift no capacitor to ground (as on the one-device cell above); the cut
extraction gives shift 0.53 fF to ground, which the netlist therefore leaves out. The
capacitor device's fingers fold into one xmc (w 950 um, nf 190) whose source and drain areas
Magic books as 160.4 and 320.8 um2 (481 um2 in all) against 156.75 and 164.0 um2 drawn
(321 um2): with source and drain on one net Magic counts the shared diffusion of the row ends
twice over. Both are on tap, which the 5 pF bypass holds, so about 0.1 pF more junction there
moves no figure; the netlist keeps Magic's values.

The drawn driver
----------------

``layout/driver.py`` draws the driver from the sizes in ``circuits/driver.sp``, 31.15 x
60.16 um, 1,874 um2: the common source xm1 (50 fingers of 3 um, five rows) on the substrate and
the cascode xm2 (120 fingers of 3 um, five rows of 24) in its own p-well, deep n-well and
n-well ring, in one orientation; the ring and deep n-well on ``dnw``, which the res_high_po
xrdnw beside the ring feeds from ``d``; x on a 2 um metal 3 strap between the two devices'
exits, both drain collectors doubled up to metal 3; a ground tap row under both devices; the
cascode gate's 24.5 x 24.5 um bypass xcvcas above them. Magic and KLayout DRC and lvs pass
(``signoff run signoff/driver.toml``: 4 devices, 6 ports). The schematic's 30 fF route
estimate on x is gone; the drawn route is in the extraction.

.. image:: driver_layout.png

The cascode's wells as drawn (``circuits/driver_wells.sp``): pw2dn 404.19 um2 and 83.94 um,
ps2dn 532.40 um2 and 95.38 um, against 650 and 1500 um2 estimated in the schematic (the deep
n-well at the device's own size). ``make netlist``, ``layout/extract.py ... --keep-plates
xcvcas``:

==========  ========  ========  =======  ==================================================
net pair    Magic fF  wells fF  kept fF  what it is
==========  ========  ========  =======  ==================================================
d x         63.13     0         63.13    the cascode's drain to source straps
gnd vcas    55.87     0         55.87    xcvcas's plate terms (48.86 + 2.56 fF), kept
vcas x      26.20     0         26.20    the cascode's gate to its source
gnd x       23.09     -5.37     28.46    the common source's drain straps; p-well term
d vcas      18.56     0         18.56    the cascode's gate to its drain
g gnd       15.33     0         15.33    the common source's gate route
dnw gnd     68.35     63.89     4.46     deep n-well and the ring's overhang
dnw x       56.16     48.50     7.66     p-well (x) to deep n-well
g x         8.01      0         8.01     the common source's gate to its drain
all         341.00    106.99    233.98   68.6% kept
==========  ========  ========  =======  ==================================================

The well terms came to 112 fF against 103 fF estimated (the ring's rows are five, not
three), and the kept share to 68.6% against about 64%. The p-well term on x, -5.37 fF, is
measured by the cut extraction as on the stack: x is the common source's drain.

The bias: the half rule before drawing
--------------------------------------

The bias lost its largest bypass (xccv, 38 x 38 um) with the fix for the driver's overdrive
(design review R48), so the plan's estimate (about 475 fF of bypass plate terms beside about
331 fF of well terms at the schematic's one deep n-well of 1600 um2) no longer held. The share
was worked out again from the sizes in ``circuits/bias.sp`` before ``layout/bias.py`` was
written, on the same scale as the driver's and the compensator's:

=============================================  ==============================================
estimate, fF                                   bias
=============================================  ==============================================
devices in wells, each in its own deep n-well  xnc 72 um (18 fingers of 4 um, one row);
                                               xnf 480 um lvt (96 fingers of 5 um, two rows)
their holes and deep n-wells (um2)             xnc 90 and 134; xnf 417 and 512
well terms taken out                           about 29 + 116 = 145
device wiring kept                             pmos copies 1780 um, about 320; nmos 752 um,
                                               about 135
pmos n-well to substrate, kept                 about 2,700 um2 in one row: about 320
bypass MIM plate terms (eight, 3,042 um2)      about 270, kept
xcc's plate terms (30 x 30 um, t to vbs)       about 80, taken out: the loop's compensation
share, bypass plates kept                      about 82%
share, every MIM's plates taken out            about 61%
=============================================  ==============================================

The bias clears half either way; the choice stays as for the driver and the compensator: the
bypass MIMs (xcvbs, xcvbd, xcv2-4, xcg2-4) keep their plate terms (``--keep-plates``), and the
one signal MIM, xcc, whose 1.8 pF sets the reference loop's margin, has them taken out. The
pmos copies' n-well stays Magic's capacitor from vdrv to ground: the schematic has no junction
for it.

The drawn bias
--------------

``layout/bias.py`` draws the bias, 303.7 x 90.6 um, 27,525 um2, reading every size and every
net from ``circuits/bias.sp`` and each deep n-well's net from ``circuits/bias_wells.sp``.
Top to bottom:

- the pmos copies xp0, xp1 and xp2 interdigitated in one row (``draw.mirror_row``): 178 drain
  columns of two fingers each, 5 um wide and 0.5 um long, shared out 48 : 48 : 82 and mirrored
  about the row's middle, half of each copy's columns a side, spread as evenly as they go
  (``draw.interleave``); every source on vdrv, one dummy finger at each end with its gate on
  its outer source column, the row's n-well tapped on the source bus. Each copy's drains
  reach a metal 2 line of its own over the gate bar. The three copies' centroids sit at the
  row's centre (297 um long);
- the device row: the nmos reference xn0 and its copies xn1 and xns interdigitated in one row
  the same way (17 drain columns, 2 um fingers, 0.5 um long, a dummy at each end; xn0's one
  column in the middle, xn1's and xns's odd columns beside it, so their centroids sit 0.15
  and 0.33 um from the row's centre), then xnd, xnrep and xnr on the substrate,
  the cascode replica xnc in its own p-well, deep n-well and ring (the ring on vdrv, apart
  from its drain), the follower xnf in its own (ring on its drain, vdrv), every device in one
  orientation, and the upright resistors xr4, xr3, xr2, xr1 and xrc1;
- the channel: one metal 2 track a net, each device's terminal taken down (or up) to its
  net's track on metal 3, a MIM's top plate on metal 4; the script stops when two drops of
  different nets come within 0.5 um;
- under the channel the 100 um xrtv lying on its side, then the nine MIMs in a row.

The script reads its nets from the schematic, so a change of a net there is drawn by the
next build (the oscillation fault, doc/design_review.rst R40). Magic and KLayout DRC and lvs
pass (``signoff run signoff/bias.toml``: 4 cells).

.. image:: bias_layout.png

The wells as drawn (``circuits/bias_wells.sp``), each device's deep n-well at its own size,
against the schematic's one deep n-well:

==================  =========  =========  ==================
junction            area um2   perim um   schematic estimate
==================  =========  =========  ==================
xnc pw2dn (hole)    99.14      40.58      160 um2
xnc ps2dn (ring)    165.35     52.02      1600 um2, both
xnf pw2dn (hole)    410.05     83.08      1000 um2
xnf ps2dn (ring)    537.03     94.52
==================  =========  =========  ==================

``layout/extract.py`` matches each substrate junction by its drawn outline, since both deep
n-wells are on vdrv, and leaves out the dummy fingers (drain, gate and source on one net),
as lvs does. ``make netlist`` (``layout/extract.py ... --keep-plates xcvbs xcvbd xcv4 xcg4
xcv3 xcg3 xcv2 xcg2``):

==========  ========  ========  =======  =================================================
net pair    Magic fF  wells fF  kept fF  what it is
==========  ========  ========  =======  =================================================
gnd vdrv    320.51    84.29     236.22   the pmos row's n-well; both rings' deep n-wells out
p vdrv      182.95    0         182.95   the pmos copies' gates to their sources
vbs vdrv    135.34    49.21     86.13    the follower's straps; its p-well term out
t vbs       100.65    0         23.83    xcc, its plate terms (76.82 fF) taken out
p vbd       93.19     0         93.19    the gate bar and xp2's drain line over the row
vbd vdrv    79.92     0         79.92    xp2's drain straps
p t         71.11     0         71.11    the gate bar and xp1's drain line over the row
gnd vbs     67.21     0         73.06    xcvbs's plate terms, kept; p-well term -5.85 fF
t vdrv      66.33     0         66.33    xp1's drain straps
vdd vg4     65.25     0         65.25    xcv4's plate terms, kept
gnd vbd     61.77     0         61.77    xcvbd's plate terms, kept
all         1726.84   145.39    1511.47  87.5% kept (p-well -6.84 fF, MIM 76.82 fF out)
==========  ========  ========  =======  =================================================

Pairs under 60 fF are left out (the script prints them all; ``make netlist`` at commit
c8a0ab4). The well terms came to 145.4 fF against the 145 fF estimated, the share to 87.5%
against about 82% (the pmos row's wiring and the channel came out above the estimate). The
eight bypasses' plate terms are 261.5 fF; with them taken out as well the share would be
72.4%. The drain lines run the length of the pmos row, so p couples 71-93 fF to t and vbd;
t carries xcc's 1.8 pF and vbd the driver reference's 0.8 pF bypass, and the loop bench's
margins rose on the drawn bias (53.0 against 51.4 degrees at tt).

The stack reference and M1
--------------------------

xnr (in the bias) sets the stack's current through M1 (in the stack), 8.5 times its width, so
any difference of threshold between the two cells goes straight into the stack's current.
The mismatch record draws each device's own variation and cannot show a gradient across the
die. In the drawn cells xnr's centre lies at (64.6, 25.5) um in the bias (28 um below its top
edge) and M1's at (12.0, 8.9) um in the stack (15 um above its bottom edge). The tile that
joins them is not drawn yet, so this sets its placement: the stack over the bias's pmos row,
M1 above xnr, 5 um between the two cells (nwell.7's 4.5 um from the pmos row's n-well to the
stack's rings). Their centres are then about 49 um apart.

At the operating point (an ngspice op of the tone deck that ``signoff run`` wrote at commit
7c46928, tt, the four blocks extracted) xnr carries 1.163 mA at gm 13.61 mS and M1 9.860 mA at
gm 114.9 mS: gm/Id 11.7 /V for both. A threshold difference dVt moves M1's current by 11.7%
per 10 mV. The loop holds the ratio within 4% over the locked corners (6% at ff, 85 C and
3.465 V, ``circuits/bias.sp``); taking 2% more for the placement, dVt stays under 1.7 mV, so
the gradient allowed across 49 um is 3.5 mV per 100 um (1.7 mV per 100 um for 1%). The
placement is a constraint on the tile: every 10 um more between xnr and M1 lowers the gradient
allowed by about a fifth. No run here measures a gradient; the figure is the budget that the
placement leaves.
