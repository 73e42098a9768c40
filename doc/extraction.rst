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
substrate. Each shape over the p-well gets its capacitance to that p-well, and the p-well's
own net gets minus that capacitance to the substrate, which Magic clamps to zero on a net of
its own (its .ext file gives the source 0 aF). A 16 um2 island of n diffusion over the p-well
of an empty ring takes 0.14 fF off the p-well's 0.19 fF to the substrate; a 43 um2 one takes
it to the clamp.

signoff refuses this correct subtraction on the one-device cell: 5.46 fF kept is under half
of Magic's 15.02 fF. On the stack the kept share is 61% and the rule passes.

The stack
---------

In the stack the source of M2, M3 and M4 is the drain of the device below, so the p-well's
negative term is summed with a drain and is not clamped: n1-n3 to ground would come out
2.9 fF under zero after the three well terms. The devices are equal and drawn by one
function, so ``layout/extract.py`` takes the p-well term as the difference between n3 (M3's
drain with M4's p-well) and out (M4's drain, no p-well of the stack), -7.84 fF, and takes it
out of n1-n3 as well. Every capacitor is then positive; the script stops on a negative one.

==========  ========  ========  ==========  =======
net pair    Magic fF  wells fF  p-well fF   kept fF
==========  ========  ========  ==========  =======
gnd n1      246.35    144.04    -7.84       110.15
gnd n2      77.63     80.48     -7.84       4.98
gnd n3      77.62     80.48     -7.84       4.98
gnd out     85.46     80.48     0           4.98
n1 n2       169.91    63.56     0           106.35
n2 n3       169.91    63.56     0           106.35
n3 out      169.91    63.56     0           106.35
g2 gnd      122.31    0         0           122.31
g3 gnd      30.68     0         0           30.68
g4 gnd      18.33     0         0           18.33
gnd in      35.04     0         0           35.04
g2 n1       32.66     0         0           32.66
g2 n2       28.56     0         0           28.56
g3 n2       32.67     0         0           32.67
g3 n3       28.56     0         0           28.56
g4 n3       32.67     0         0           32.67
g4 out      28.56     0         0           28.56
in n1       26.02     0         0           26.02
all         1417.65   576.14    -23.51      865.02
==========  ========  ========  ==========  =======

Pairs under 1 fF are left out of the table; the script prints them all. n1 to ground keeps
M1's drain to source wiring, since M1's source is ground.

Each inner node's capacitance, the sum of every capacitor on it, against the estimate that
the schematic carried before the layout:

=====  ================  ==========  ==============
node   signed netlist    of it, gnd  old estimate
=====  ================  ==========  ==============
n1     275.2 fF          110.2 fF    20 fF to gnd
n2     278.9 fF          5.0 fF      20 fF to gnd
n3     278.9 fF          5.0 fF      20 fF to gnd
out    139.9 fF          5.0 fF      50 fF to gnd
g2     184.2 fF          122.3 fF
g3     92.5 fF           30.7 fF
g4     79.7 fF           18.3 fF
=====  ================  ==========  ==============

Most of it is the finger straps of each device, 106 fF from drain to source on li and
metal 1 (150 fingers, 4 um each), and the gate's 29 to 33 fF to each of its drain and
source. Magic also gives each MIM's top plate about 69 aF/um2 and 0.22 fF/um more to its
bottom plate (about 121 fF on C2, 4.7% of its 2.6 pF); the netlist keeps them.

stack_vmax on the extraction
----------------------------

stress on the signed netlist against the stack's schematic with the drawn junctions and no
wire estimates (both with C2..C4 at 36, 16 and 11 um), limit 1.98 V:

=============  ===========  ===========  ==============
corner         extraction   schematic    device, pair
=============  ===========  ===========  ==============
tt             1.672 V      1.733 V      M4 ds
ss_hot         1.704 V      1.715 V      M1 gs
ss_cold        1.816 V      1.885 V      M4 ds
ff_cold        1.817 V      1.892 V      M4 ds
ff_cold_hicap  2.083 V      2.185 V      M4 ds
=============  ===========  ===========  ==============

The schematic gave 1.95 V at ff_cold_hicap with the junctions at the planned 1320 and
2600 um2 and the wire estimates. The drawn wells are smaller, and the division moves toward
M4. On the extraction, C3 at 14 um and C4 at 9 um give 1.653 (tt), 1.703 (ss_hot), 1.744
(ss_cold), 1.674 (ff_cold) and 1.791 V (ff_cold_hicap).

Folded fingers
--------------

Magic gives one device a finger, 600 in all. The signed netlist folds each device's fingers
into one instance named xm1-xm4 (nf 150, w 600 um, the fingers' drain and source areas and
perimeters summed: ad 99, as 102.5 um2, pd 649.5, ps 675.2 um) and keeps every capacitor.
Compared once with ``extract.py --per-finger``, stress alone on one core:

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
