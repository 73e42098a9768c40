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

Every figure below was simulated in ngspice with the kit's models by `signoff run
signoff/homstack.toml` and `signoff run signoff/stack.toml` at the five locked corners (`make
datasheet` at commit 864ba72), with the stack drawn and extracted (its signed netlist, see
Layout) and every other block from its schematic. The model rows come from the behavioural
model, fitted at each corner to block simulations of the same netlists. The worst corner is
the one nearest its limit. doc/datasheet.rst has every row at every corner, the ratings and
the curves.

| row | limit | tt | worst corner | bench | state |
|---|---|---|---|---|---|
| main_tt: tone gain at 3.5 GHz, -25 dBm | >= 15 dB | 24.74 dB | tt only | tone | met |
| main: tone gain at every corner | >= 15 dB | 24.74 dB | 23.43 dB (ss_hot) | tone | met |
| s21 at 3.5 GHz | >= 15 dB | 24.85 dB | 23.48 dB (ss_hot) | sp | met |
| op1db | >= 13 dBm | 16.09 dBm | 14.32 dBm (ss_hot) | pcomp | met |
| pae at P1dB, both supplies | >= 15% | 23.5% | 18.9% (ss_hot) | pcomp | met |
| vmax, any MOS terminal pair up to 3 dB compression | <= 1.98 V | 1.899 V | 1.899 V (tt, the driver's cascode) | pcomp | met |
| s11, 3.3-3.8 GHz | <= -8 dB | -16.6 dB | -12.8 dB (ss_hot) | sp | met |
| Rollett K, 0.1-12 GHz | > 1 | 134 | 87 (ss_cold) | sp | met |
| determinant magnitude, 0.1-12 GHz | < 1 | 0.979 | 0.980 (ff_cold, at 0.1 GHz) | sp | met |
| pq, quiescent power | <= 180 mW | 74.7 mW | tt only | idle | met |
| pq_mismatch, 16 samples at tt | <= 180 mW | 71.5-76.7 mW | tt only | idle | met |
| stack_vmax, stack alone to 3 dB compression | <= 1.98 V | 1.643 V | 1.828 V (ff_cold_hicap) | stress | met |
| vmax_ramp (the project's own row), supply ramps, late and missing reference, dc sweeps | <= 1.98 V | 1.820 V | 1.893 V (ff_cold) | idle | met |
| model_agreement: model's op1db against the transistors' | <= 0.5 dB | 0.25 dB | 0.30 dB (ff_cold_hicap) | model | met |
| model_op1db: op1db as the model gives it | >= 13 dBm | 15.84 dBm | 14.24 dBm (ss_hot) | model | met |
| bias_loop_pm: the bias reference loop's smallest phase margin | >= 45 deg | 51.5 deg | 50.0 deg (ss_cold) | loop | met |
| ampm at P1dB (stretch) | <= 8 deg | 1.0 deg | 4.4 deg (ss_hot) | pcomp | met, gates nothing |
| aclr, model, 100 MHz OFDM at 6 dB back-off (stretch) | <= -30 dBc | -31.9 dBc | -31.0 dBc (ss_cold) | model | met, gates nothing |

The output phase stays within 8 degrees of the lowest step's at every step up to P1dB at every
corner: pcomp's ampm_excursion_deg is 6.8 degrees at tt and 5.4-7.7 degrees over the five
corners, so the AM-PM that an OFDM signal meets below P1dB is held too, not only the figure at
P1dB. The compensator (circuits/compensator.sp) makes this: doc/failures.rst gives the
mechanism that the waveforms showed and the attempts that led to its sizes.

Unjudged figures at tt: Psat 17.6 dBm, Vds amplitudes at P1dB of 0.64, 0.61, 0.49 and 0.41 V
for M1-M4, deep n-well at most 5.7 V (6.7 V at ff_cold_hicap), pcomp's largest drift between a
step's last two windows 0.035 dB (at most 0.040 dB at the five corners), every bias node within
0.31 mV of its operating point 60 ns after the supplies are up (settle_mv, at most 1.47 mV at
ff_cold_hicap), and the quiet window before the tone at -118 dBm (at most -110 dBm). With the
reference missing for a microsecond the amplifier draws 3.5 mW (p_noref_mw, 2.7-4.6 mW). The
design budgets of 14.5 dBm and 18% are met at every corner but ss_hot, where op1db is
14.32 dBm (doc/design_review.rst, R1). From the model bench at tt: an output noise density of
-143.8 dBm/Hz (-140.6 to -144.4 at the five corners), the model's AM-PM at P1dB 0.9 degrees
against the transistors' 1.0, and the driver's output P1dB at the stack gate 4.42 dB above
what the stack needs at its P1dB (3.27 dB at ss_hot, 4.48 dB at ss_cold and 5.9-6.8 dB at the
fast corners, against the plan's 3 dB: R4).

The loop bench cuts the bias reference loop with a Tian probe at three gates, each in its own
copy of the netlist with the whole amplifier at its operating point around it: xnr's gate (the
main loop, 57.4-62.5 degrees, unity gain at 0.74-1.23 GHz), the follower's gate (the local
loop, 50.0-53.1 degrees at 0.35-0.59 GHz, gain margin 8.3-10.1 dB) and xnc's gate (the weak
loop through the stack, whose \|T\| peaks at -50 to -54 dB and never reaches 1, so it has no
margin and stays out of pm_deg). At tt the low-frequency loop gain is +36.3 dB through xnr's
cut and +34.3 dB through the follower's, at 0 degrees (negative feedback), which matches the
36.2 and 34.3 dB worked by hand from the devices' gm and gds at the same operating point
(loop bench at commit 55e16ae, before the compensator). The local loop holds the smallest
margin at every corner, under the plan's goal of 60 degrees. `make reference-step` checks it in
time: a fast current kick into the cascode top overshoots 18.4% at tt and 18.5% at ss_hot, as a
two-pole loop with about 50 degrees does, and a 10% step of the reference settles within 2% in
3.0-3.3 ns (doc/records.rst).

Each bench's CPU time at tt, measured with `time` on `signoff sim ... --corner tt` (tone to
model before the compensator; they have not been timed again):

| bench | simulated | CPU |
|---|---|---|
| tone | 118 ns at 5 ps, power-up from zero | 5 s |
| sp | op, .sp 0.1-12 GHz in 5 MHz steps, .ac | 3 s |
| pcomp | 217 ns at 5 ps, 19 steps | 9 s |
| idle | three transients at 50 ps (1.2 us in all) and four dc sweeps | 7 s |
| stress | 192 ns at 5 ps, 16 steps | 8 s |
| model | driver and stack blocks (26 and 27 steps), pcomp's transient, .noise, the fits and the OFDM record | 29 s |
| loop | three copies of the amplifier, each an op and two .ac runs of 385 points | 3.5 s |

signoff runs the corners and samples in parallel. The whole of `.ci/run` on a clean clone with
an empty HOME and a read-only copy of the shared lock beside it took 3 min 37 s of wall time on
8 cores at commit 414a8c7 (238 tests passed, both configurations SIGNOFF PASS, lock PASS).

Outside CI, `make crossings`, `make mismatch`, `make vswr` and `make reference-step` run the
benches at the corners that the specification's ranges allow but the locked corners leave out,
over 32 mismatch samples at the two fast corners, with the whole amplifier, driver and bias
included, into a 2:1 VSWR load from -16 to +8 dBm of available drive, and with the bias
reference stepped in time; doc/records.rst holds their results with the run that made them.
Every row is met at the four crossings, and both stretch rows too (ampm at most 7.5 degrees).
op1db is closest, 13.58 dBm at ss with R and C low at 85 C on the low supplies, where pae is
16.6%, and vmax reaches 1.925 V at tt and -40 C. Over the mismatch samples pcomp's vmax reaches
1.932 V at ff_cold. Into a matched load the driver's cascode passes 1.98 V from -4.0 dBm of
available drive at ff_cold_hicap (-2.5 dBm at ff_cold). Into a 2:1 VSWR at ff_cold_hicap, M4
passes 1.98 V from -14.5 dBm at the 0 and 45 degree phases, and at ff_cold every phase holds to
-11.5 dBm. The antenna port must not see a 2:1 mismatch at full drive (doc/datasheet.rst,
ratings).

Planted faults, each a patch in tests/faults/ that `signoff run` applies to a copy: the input dc
block in inres written 3.0 um wide instead of 30 (caught by s11: -0.46 to -0.94 dB at the five
corners in sp on the patched copy), the reference loop's capacitor wired to the reference
device's drain, which makes the amplifier oscillate near 0.5 GHz before the tone (caught by
main, through the quiet window, and by bias_loop_pm: the follower's cut reads -12 to -29
degrees on the patched schematic), M4's body strap left out of the layout (caught by lvs), and
the drain choke at a quarter of its inductance (caught by model_op1db). The figures on the
patched copies were read before the compensator; the whole `signoff run` at 864ba72 catches
all four.

signoff/pending lists what is not yet met or built, with its reason. It holds one project row:
idle's dc supply sweeps with the other supply at its top follow, at their last points, a state
that the amplifier does not stay in (vbs near vdrv, 0.25-0.37 A in the stack), so the dc-sweep
part of vmax_ramp reads that state (doc/design_review.rst, R44). Every row of the
specification is met at every corner, and what it asks for is built, apart from the band
tuning bank and the driver gain step, which it leaves for later. doc/failures.rst records each
design failure and doc/design_review.rst the review findings and their state.

## Release state

`signoff run --release` was run on each configuration at commit 414a8c7 (the circuits, benches
and model as committed here): both end in SIGNOFF PASS. `signoff/homstack.toml` passes lock,
spec (15 rows at five corners and the 16 mismatch samples) and faults (4 planted faults each
caught, the oscillation fault by main and by bias_loop_pm); logic, liberty, arcs and reference
are not applicable, since the amplifier has no logic and no Liberty. `signoff/stack.toml`
passes DRC, LVS, extraction, spec (stack_vmax), lock and its layout fault. No row of the
specification holds the release open; the project's own pending row on idle's dc sweeps
(R44) is not one of signoff's items, so signoff does not judge it. The two stretch rows are
printed and gate nothing, and both are met at every corner: ampm 1.0-4.4 degrees against 8,
and aclr -31.0 to -33.6 dBc against -30.

## Layout

`layout/stack.py` draws the stack with gdstk from the sizes in `circuits/stack.sp`: four equal
nfet_01v8 of 600 um in 150 fingers, each in its own p-well inside its own deep n-well and n-well
ring, body strapped to source and ring to drain on metal 1, C2..C4 and the gate-to-drain MIMs
each as one plate, and the four res_high_po gate feeds. The block is 9,974 um2 and passes
Magic's and KLayout's DRC, netgen's LVS and the extraction check under signoff.

Magic extracts the wells as plain capacitors and knows no pw2dn device, and lvs refuses junction
diodes in the schematic, so the eight junctions stand in a schematic-only leaf,
`circuits/wells.sp`, beside the stack, at the areas and perimeters that the layout script
prints. `layout/extract.py` makes the signed netlist that every bench simulates
(`build/netlist/stack.spice`) from Magic's C-only extraction: it subtracts Magic's own well
capacitances, so that no well is counted twice, and folds each device's fingers into one
instance. doc/extraction.rst gives the per-net tables, each inner node's capacitance against
the estimate the schematic carried, and folded against per-finger figures.

![stack layout](doc/stack_layout.png)

## Well junctions

The stack's and the driver cascode's p-well to deep n-well (pw2dn) and deep n-well to substrate
(ps2dn) junctions are simulated with the kit's own models, with one change. The kit's combined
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
corner, is the kit's. No copy of the kit's text is kept in the tree. signoff reads a cell's subcircuits only from its schematic files, so both
configurations list the generated file beside each schematic. doc/failures.rst gives the
figures before and after.

## Running it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, netgen and KLayout, Python 3 with
pip, and `signoff`, the sign-off command installed on this machine. Two commands do all set-up:

    make tt      # every bench of every configuration at typical, its figures printed
    make test    # the measurement and model tests, then signoff run on each configuration

`make tt` takes the benches from the configurations in signoff/ themselves (tone, sp, pcomp,
idle, model and loop from homstack.toml, stress from stack.toml, and any bench added to either),
runs each with `signoff sim` at the corner (`make tt CORNER=ss_hot` for another), and stops
with a non-zero exit at the first bench that fails. At tt it ran seven benches and printed 17
row lines, every one met, in 1 min 22 s at commit 414a8c7.

`make test` is what CI runs. The last line of each `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason; those rows are not met. Both targets first build the well
junctions, the stack's GDS and its signed netlist under build/ (`make netlist`). `make picture`
redraws doc/stack_layout.png from the GDS, and `make datasheet` runs `signoff run` on both
configurations and writes the datasheet's generated tables and plots in doc/datasheet/ from
that run, each naming its commit. The project is never installed: the bench posts and
the tests import the tree they run in.

## Layout of the tree

| folder | content |
|---|---|
| circuits/ | one hand-written subcircuit a block: coil, inres, driver, interstage, compensator, stack, wells, outnet, bias; pa.sp wires them |
| benches/ | ngspice decks, each with a Python post script where a figure needs one; the command benches: model (model.py) with its block and noise decks, and loop (loop.py, loop.sp) |
| homstack/ | measurements (DFT, P1dB, PAE, vmax, S-parameter figures, the quiet check), loop gain from Tian probes and its margins, the behavioural model (AM-AM, AM-PM, OFDM, ACLR), netlist reading and the command benches' helpers |
| layout/ | the stack's gdstk script, the signed netlist from its extraction, the layout picture |
| design/ | the gm/ID table of nfet_01v8 and its generator, and the generator of the well junctions |
| records/ | the make targets outside CI (crossings, mismatch, vswr, reference-step) and the datasheet's generator |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | the datasheet and its generated tables and plots, the design review table, the design failures, the extraction and the records outside CI |
| tests/ | tests of the measurement, loop, model, netlist, vswr, bench-helper and datasheet code; cases/ holds inputs written here, faults/ the planted faults |
