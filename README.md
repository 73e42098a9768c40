# homstack

homstack is a 3.3-3.8 GHz two-stage power amplifier for SKY130, one per antenna element of a
massive-MIMO transmitter, delivered as hard IP. A cascode driver on 1.8 V feeds a stack of four
nfet_01v8 devices on 3.3 V. Each stack device sits in its own p-well over its own deep n-well,
with its body tied to its source and its deep n-well tied to its drain, as in a silicon-on-insulator
stack. The upper three gates are held by cap_mim_m3_1 capacitors sized so that the four
drain-source swings divide equally and in phase. The drain swings about twice the supply while
each device sees a quarter of it, so the stack drives a bare 50 ohm port with no transformer.
An nfet_01v8 capacitor on the stack gate (circuits/compensator.sp), held about 0.3 V under its
threshold from a tap that follows vbs, gains capacitance with drive where the stack's gate
loses it, so that the interstage turns back the phase that the stack gains as it compresses.

```
        vdrv                   vdrv                vdd
         |                      |                   |
 rfin -[inres]-- g --[driver]-- d --[interstage]-- in --[stack]-- out --[outnet]-- rfout
         |             |                            | | | |              |
        vbd           vcas                  vbs vg2 vg3 vg4             vdd
         \______________\______[bias]_________/___/___/
                                  |   \
                                iref   vdd, vdrv
```

| port | direction | meaning |
|---|---|---|
| rfin | in | RF input, 50 ohm through the pad (70 pH, 125 fF) |
| rfout | out | RF output into a bare 50 ohm port through the pad |
| vdd | supply | stack supply, 3.135-3.465 V |
| vdrv | supply | driver supply, 1.71-1.89 V |
| iref | in | 100 uA bias reference, into a diode-connected nfet_01v8 |
| gnd | supply | ground |

## Results

Every figure below was simulated in ngspice with the kit's models by `signoff run` on each of
the five configurations in signoff/ at the five locked corners (`make datasheet` at commit
db1056a), with the four core blocks (the stack, the driver, the compensator and the bias) drawn
and extracted (their signed netlists, see Layout) and every other block (inres, interstage,
outnet and the coils) from its schematic. The model rows come from the behavioural model, fitted at each corner to
block simulations of the same netlists. The worst corner is the one nearest its limit.
doc/datasheet.rst has every row at every corner, the ratings and the curves.

| row | limit | tt | worst corner | bench | state |
|---|---|---|---|---|---|
| main_tt: tone gain at 3.5 GHz, -25 dBm | >= 15 dB | 24.75 dB | tt only | tone | met |
| main: tone gain at every corner | >= 15 dB | 24.75 dB | 23.52 dB (ss_hot) | tone | met |
| s21 at 3.5 GHz | >= 15 dB | 24.85 dB | 23.56 dB (ss_hot) | sp | met |
| op1db | >= 13 dBm | 16.01 dBm | 14.26 dBm (ss_hot) | pcomp | met |
| pae at P1dB, both supplies | >= 15% | 23.2% | 18.7% (ss_hot) | pcomp | met |
| vmax, any MOS terminal pair up to 3 dB compression | <= 1.98 V | 1.683 V | 1.802 V (ff_cold_hicap) | pcomp | met |
| s11, 3.3-3.8 GHz | <= -8 dB | -15.7 dB | -12.7 dB (ss_hot) | sp | met |
| Rollett K, 0.1-12 GHz | > 1 | 68 | 45 (ss_cold) | sp | met |
| determinant magnitude, 0.1-12 GHz | < 1 | 0.979 | 0.980 (ff_cold, at 0.1 GHz) | sp | met |
| pq, quiescent power | <= 180 mW | 75.8 mW | tt only | idle | met |
| pq_mismatch, 16 samples at tt | <= 180 mW | 72.8-77.9 mW | tt only | idle | met |
| model_agreement: model's op1db against the transistors' | <= 0.5 dB | 0.24 dB | 0.34 dB (ff_cold_hicap) | model | met |
| model_op1db: op1db as the model gives it | >= 13 dBm | 15.77 dBm | 14.22 dBm (ss_hot) | model | met |
| bias_loop_pm: the bias reference loop's smallest phase margin | >= 45 deg | 53.0 deg | 51.8 deg (ss_cold) | loop | met |
| startup: supply power at the end of every supply edge and of a start from the high-current state, against the operating point's | <= 2% | 0.0003% | 0.0054% (ff_cold_hicap) | edges | met |
| vmax_ramp (the project's own row): supply edges in either order, 2 us ramps, late and missing reference | <= 1.98 V | 1.837 V | 1.912 V (ff_cold) | edges | met |
| ampm at P1dB (stretch) | <= 8 deg | 1.5 deg | 4.7 deg (ss_hot) | pcomp | met, gates nothing |
| aclr, model, 100 MHz OFDM at 6 dB back-off (stretch) | <= -30 dBc | -32.1 dBc | -31.1 dBc (ss_cold) | model | met, gates nothing |
| stack_vmax (stack.toml), stack alone to 3 dB compression | <= 1.98 V | 1.628 V | 1.824 V (ff_cold_hicap) | stress | met |
| driver_vmax (driver.toml), the driver block to its own 3 dB compression at the stack gate | <= 1.98 V | 1.778 V | 1.893 V (ff_cold_hicap) | driver_stress | met |
| gate_margin (driver.toml, the project's own row): the driver's output P1dB at the stack gate above the stack's P1dB drive | >= 3 dB | 4.16 dB | 3.06 dB (ss_hot) | driver_stress | met |
| compensator_vmax (compensator.toml), the same deck, the compensator's devices | <= 1.98 V | 1.762 V | 1.821 V (ff_cold_hicap) | driver_stress | met |
| bias_vmax (bias.toml), the bias's devices over every supply edge | <= 1.98 V | 1.837 V | 1.912 V (ff_cold) | edges | met |

op1db, pae, ampm and ampm_excursion_deg, and the model's op1db, are read against the gain and
phase of pcomp's first step, -25 dBm of available drive. That step is already compressed at the
fast corners (main lies 0.33 dB under s21 at ff_cold and 0.46 dB at ff_cold_hicap), so the
compression point against the small-signal gain lies lower there.
Drawn and extracted: the stack, the driver, the compensator and the bias, the whole core.
signoff/pending is empty.

The output phase stays within 8 degrees of the -25 dBm step's at every step up to P1dB at every
corner: pcomp's ampm_excursion_deg is 7.0 degrees at tt and 5.4-7.9 degrees over the five
corners (7.92 at ff_cold, the thinnest figure). Against the small-signal phase, the output phase
moves more than 8 degrees below P1dB at every corner. The compensator (circuits/compensator.sp)
makes this: doc/failures.rst gives the mechanism that the waveforms showed and the attempts that
led to its sizes.

Unjudged figures at tt: Psat 17.6 dBm, Vds amplitudes at P1dB of 0.64, 0.60, 0.49 and 0.40 V
for M1-M4, deep n-well at most 5.6 V (6.7 V at ff_cold_hicap), pcomp's largest drift between a
step's last two windows 0.032 dB (at most 0.035 dB at the five corners), every bias node within
0.37 mV of its operating point 60 ns after the supplies are up (settle_mv, at most 2.16 mV at
ss_hot), and the quiet window before the tone at -118 dBm (at most -110 dBm). With the
reference missing for a microsecond the amplifier draws 3.3 mW (p_noref_mw). The design
budgets of 14.5 dBm and 18% are met at every corner but ss_hot, where op1db is 14.26 dBm
(doc/design_review.rst, R1). From the model bench at tt: an output noise density of
-143.9 dBm/Hz (-140.7 to -144.4 at the five corners) and the model's AM-PM at P1dB 1.3 degrees
against the transistors' 1.5. driver_stress (the model's driver block stepped to its own 3 dB
compression at the stack gate) puts the driver's output P1dB at the stack gate 4.16 dB above
what the stack needs at its P1dB at tt, 3.06 dB at ss_hot, 4.22 dB at ss_cold and 5.5-6.6 dB at
the fast corners, against the project's 3 dB (R4, the gate_margin row); the driver's cascode
reaches 1.70-1.89 V there.

The loop bench cuts the bias reference loop with a Tian probe at three gates, each in its own
copy of the netlist with the whole amplifier at its operating point around it: xnr's gate (the
main loop, 60.5-63.9 degrees, unity gain at 0.67-1.06 GHz, no phase crossing within the
sweep above it), the follower's gate (the local loop, 51.8-54.0 degrees at 0.32-0.53 GHz,
gain margin 8.8-10.7 dB) and xnc's gate (the weak loop through the stack, whose \|T\| peaks
at -50 to -52 dB and never reaches 1, so it has no margin and stays out of pm_deg), on the
drawn bias. At tt the low-frequency loop gain is +36.3 dB through xnr's
cut and +34.3 dB through the follower's, at 0 degrees (negative feedback), which matches the
36.2 and 34.3 dB worked by hand from the devices' gm and gds at the same operating point
(loop bench at commit 55e16ae, before the compensator). The local loop holds the smallest
margin at every corner, under the plan's goal of 60 degrees. `make reference-step` checks it in
time: a fast current kick into the cascode top overshoots 15.8% at tt and 15.7% at ss_hot, as a
two-pole loop with about 53 degrees does, and a 10% step of the reference settles within 2% in
3.35-3.79 ns (doc/records.rst, commit c8a0ab4, the four blocks extracted).

Each bench's CPU time at tt, measured with `time` on `signoff sim ... --corner tt --samples 0`
one bench at a time (user time, the simulation and its post; commit e662bda and the
documentation commits before it, the four core blocks extracted):

| bench | simulated | CPU |
|---|---|---|
| tone | 118 ns at 5 ps, power-up from zero | 16 s |
| sp | op, .sp 0.1-12 GHz in 5 MHz steps, .ac | 11 s |
| pcomp | 217 ns at 5 ps, 19 steps | 22 s |
| idle | op, power-up to a settled window, a microsecond with no reference | 14 s |
| edges | op and ten transients at 50 ps: both supply orders, 2 us ramps of each supply, late and missing reference, the high-current start | 52 s |
| model | driver and stack blocks (26 and 27 steps), pcomp's transient, .noise, the fits and the OFDM record | 53 s |
| loop | three copies of the amplifier, each an op and two .ac runs of 385 points | 12 s |
| stress | 192 ns at 5 ps, 16 steps | 17 s |
| driver_stress | the driver block to +14 dBm in 1 dB steps past +8 dBm, and the stack block | 37 s |

signoff runs the corners and samples in parallel. The whole of `.ci/run` on a clean clone with
an empty HOME and a read-only copy of the shared lock beside it took 7 min 42 s of wall time on
8 cores at commit b84a698 (393 tests passed; all five configurations SIGNOFF PASS with the four
core blocks drawn and extracted; every fault caught; lock PASS in each).

Outside CI, `make crossings`, `make mismatch`, `make vswr` and `make reference-step` run the
benches at the corners that the specification's ranges allow but the locked corners leave out,
over 32 mismatch samples at the two fast corners, with the whole amplifier, driver and bias
included, into a 2:1 VSWR load from -16 to +8 dBm of available drive, and with the bias
reference stepped in time; doc/records.rst holds their results with the run that made them.
Every row is met at the four crossings, and both stretch rows too (ampm at most 7.7 degrees).
op1db is closest, 13.58 dBm at ss with R and C low at 85 C on the low supplies, where pae is
16.5%, and stack_vmax reaches 1.847 V at tt and 85 C. Over the mismatch samples pcomp's vmax
reaches 1.822 V at ff_cold_hicap. Into a matched load every device holds to -4.0 dBm of
available drive at ff_cold_hicap (-2.5 dBm at ff_cold); past the amplifier's compression the
stack's M1, from drain to gate, passes 1.98 V first, no longer the driver's cascode. Into a
2:1 VSWR at ff_cold_hicap, M4 passes 1.98 V from -14.5 dBm at the 0 and 45 degree phases, and
at ff_cold every phase holds to -11.5 dBm. The antenna port must not see a 2:1 mismatch at
full drive (doc/datasheet.rst, ratings). These records were made at commit c8a0ab4 with all
four core blocks extracted; against the runs with the bias from its schematic (7ddf7fc) they
moved by at most a few millivolts and hundredths of a dB, apart from the loop's margins.

Planted faults, each a patch in tests/faults/ that `signoff run` applies to a copy: the input dc
block in inres written 3.0 um wide instead of 30 (caught by s11: -0.46 to -0.94 dB at the five
corners in sp on the patched copy), the reference loop's capacitor wired to the reference
device's drain, which makes the amplifier oscillate near 0.5 GHz before the tone (caught by
main, through the quiet window at -40.7 to -49.6 dBm, and by bias_loop_pm: the follower's cut
reads -4.0 to -19.2 degrees; the patch is to circuits/bias.sp, whose nets layout/bias.py reads,
and the fault's build redraws and extracts the bias), the drain choke at a quarter of its
inductance (caught by model_op1db), and one layout slip for each drawn block, each caught by
lvs: M4's body strap left out of the stack, the compensator's via stack from its tap to the
bypass MIM's top plate left out (the plate on a net of its own), the driver cascode's p-well to
source strap left out, and the bias's mirror rows drawn with their body taps uncontacted (the
pmos copies' n-well on no net). The figure on the patched copy of the first was read before the
compensator; the whole `signoff run` of every configuration at db1056a catches all seven, none
as an error.

signoff/pending lists what is not yet met or built, with its reason; it is empty. Every row of
the specification is met at every corner, on the drawn and extracted core, and what it asks for is built, apart from the band
tuning bank and the driver gain step, which it leaves for later. doc/failures.rst records each
design failure and doc/design_review.rst the review findings and their state.

## Release state

`signoff run --release` was last run at commit 414a8c7, before the driver and the compensator
were drawn, on the two configurations there were then; both ended in SIGNOFF PASS. It was not
run again on this tree. `make datasheet` at db1056a ran `signoff run` (without --release) on
all five configurations, and each ends in SIGNOFF PASS. The two stretch rows are printed and gate nothing, and both are met at every
corner: ampm 1.5-4.7 degrees against 8, and aclr -31.1 to -33.9 dBc against -30.

## Layout

The four blocks of the core are drawn, each by a short gdstk script that reads its sizes from
the block's schematic (the bias's script its nets too), with the drawing primitives in
`layout/draw.py`:

| block | script | area | content |
|---|---|---|---|
| stack | layout/stack.py | 9,974 um2 | four equal nfet_01v8 of 600 um in 150 fingers, each in its own p-well inside its own deep n-well and n-well ring, body strapped to source and ring to drain on metal 1; C2..C4 and the gate-to-drain MIMs each as one plate; the four res_high_po gate feeds |
| compensator | layout/compensator.py | 5,935 um2 | the 950 um capacitor device on the substrate, the 1000 um lvt follower in its own wells on vdrv, in one orientation and row pitch; the tap's three res_high_po; the 50 x 50 um bypass MIM |
| driver | layout/driver.py | 1,874 um2 | the 150 um common source on the substrate and the 360 um cascode in its own wells, whose ring is fed from the drain through its res_high_po; the cascode gate's 24.5 x 24.5 um bypass |
| bias | layout/bias.py | 27,525 um2 | the pmos copies xp0-xp2 interdigitated in one 297 um row, and the nmos reference xn0 with its copies xn1 and xns in another, each row mirrored about its middle with a dummy at both ends; the replica and the follower each in its own wells on vdrv; the other references, the tap tree's resistors and the nine MIMs, every terminal on a metal 2 channel track of its schematic net |

Each passes Magic's and KLayout's DRC, netgen's LVS and the extraction check under signoff, in
its own configuration of kind analog (signoff/stack.toml, compensator.toml, driver.toml) and in
every configuration whose benches simulate it. The stack reference xnr (in the bias) and M1
(in the stack) sit in different cells: doc/extraction.rst gives the distance that the tile's
placement leaves between them, about 49 um, and the threshold gradient it allows, 3.5 mV per
100 um for 2% of the stack's current.

Magic extracts the wells as plain capacitors and knows no pw2dn device, and lvs refuses junction
diodes in the schematic, so each drawn block's well junctions stand in a schematic-only leaf
beside it (`circuits/wells.sp`, `driver_wells.sp`, `compensator_wells.sp`, `bias_wells.sp`),
at the areas and perimeters that the layout script prints; the nets that hold them (the
stack's n1-n3, the driver's x and dnw, the compensator's shift, the bias's nr) are ports
labelled on metal. `layout/extract.py`
makes the signed netlist that every bench simulates (`build/netlist/BLOCK.spice`) from
Magic's C-only extraction: it subtracts Magic's own well capacitances, so that no well is
counted twice, measures the p-well term on a copy with the p-wells cut from their nets, takes
out the plate terms of the signal MIMs that Magic books beside the MIM device (the bypass
MIMs' are kept), and folds each device's fingers into one instance. Each signed netlist keeps
over half of Magic's capacitance, which signoff asks: the stack 50.2%, the compensator 75.7%,
the driver 68.6%, the bias 87.5%. doc/extraction.rst gives the share worked out before drawing, the per-net
tables, and folded against per-finger figures.

![stack layout](doc/stack_layout.png)
![compensator layout](doc/compensator_layout.png)
![driver layout](doc/driver_layout.png)
![bias layout](doc/bias_layout.png)

## Well junctions

The p-well to deep n-well (pw2dn) and deep n-well to substrate (ps2dn) junctions of the stack,
the driver's cascode, the compensator's follower and the bias's replica and follower are simulated with the kit's own models, with one change. The kit's combined
models give both a series resistance of 900e-12 ohm over the area in um2, a conductance near
1.5e12 S to an internal node, so the solver can resolve a junction's current only in steps of
about 0.24 mA. That threw 10-30 mV bursts into every transient, withheld the tone's gain at one
corner and stopped the supply ramps. `design/junctions.py` therefore reads the kit's two
subcircuits from `$PDK_ROOT` at build time and writes them, renamed `junction_pw2dn` and
`junction_ps2dn` and with the series resistance set to zero, to `build/junctions.sp`. It also
moves each junction's sidewall charge into a second, charge-only diode with the sidewall's own
terms, because ngspice takes the sidewall charge above fcs times php with the bottom's
coefficient and a transient stops on the step at about 0.27 V forward. Below that voltage the
capacitance is the kit's to six digits. Every other parameter, and its dependence on the
corner, is the kit's. No copy of the kit's text is kept in the tree. signoff reads a cell's subcircuits only from its schematic files, so the
configurations list the generated file beside each schematic or include it. doc/failures.rst gives the
figures before and after.

## Running it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, netgen and KLayout, Python 3 with
pip, and `signoff`, the sign-off command installed on this machine. Two commands do all set-up:

    make tt      # every bench of every configuration at typical, its figures printed
    make test    # the measurement and model tests, then signoff run on each configuration

`make tt` takes the benches from the configurations in signoff/ themselves (edges from
bias.toml; driver_stress from compensator.toml and driver.toml; tone, sp, pcomp, idle, model,
loop and edges from homstack.toml; stress from stack.toml; and any bench added to any of them),
runs each with `signoff sim` at the corner (`make tt CORNER=ss_hot` for another), and stops
with a non-zero exit at the first bench that fails. At tt it ran eleven benches and printed 22
row lines, every one met, in 5 min 19 s at commit 337335a, the four core blocks extracted
(one bench at a time).

`make test` is what CI runs. The last line of each `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason; those rows are not met. Both targets first build the well
junctions, each drawn block's GDS and its signed netlist under build/ (`make netlist`). `make
picture` redraws each block's picture in doc/ from its GDS, and `make datasheet` runs `signoff
run` on every configuration and writes the datasheet's generated tables and plots in doc/datasheet/ from
that run, each naming its commit. The project is never installed: the bench posts and
the tests import the tree they run in.

## Layout of the tree

| folder | content |
|---|---|
| circuits/ | one hand-written subcircuit a block: coil, inres, driver, interstage, compensator, stack, outnet, bias, and the well junctions of each drawn block (wells, driver_wells, compensator_wells, bias_wells); pa.sp wires them |
| benches/ | ngspice decks, each with a Python post script where a figure needs one; the command benches: model (model.py) with its block and noise decks, driver_stress (driver_stress.py, on the model's driver deck) and loop (loop.py, loop.sp) |
| homstack/ | measurements (DFT, P1dB, PAE, vmax, S-parameter figures, the quiet check), loop gain from Tian probes and its margins, the behavioural model (AM-AM, AM-PM, OFDM, ACLR), netlist reading and the command benches' helpers |
| layout/ | the gdstk scripts of the drawn blocks (stack, compensator, driver, bias) and their primitives (draw.py), the signed netlists from their extractions, the layout picture |
| design/ | the gm/ID table of nfet_01v8 and its generator, and the generator of the well junctions |
| records/ | the make targets outside CI (crossings, mismatch, vswr, reference-step) and the datasheet's generator |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | the datasheet and its generated tables and plots, the design review table, the design failures, the extraction and the records outside CI |
| tests/ | tests of the measurement, loop, model, netlist, vswr, bench-helper and datasheet code; cases/ holds inputs written here, faults/ the planted faults |
