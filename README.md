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
datasheet` at commit bf2f192), with the stack drawn and extracted (its signed netlist, see
Layout) and every other block from its schematic. The model rows come from the behavioural
model, fitted at each corner to block simulations of the same netlists. The worst corner is
the one nearest its limit. doc/datasheet.rst has every row at every corner, the ratings and
the curves.

| row | limit | tt | worst corner | bench | state |
|---|---|---|---|---|---|
| main_tt: tone gain at 3.5 GHz, -25 dBm | >= 15 dB | 21.64 dB | tt only | tone | met |
| main: tone gain at every corner | >= 15 dB | 21.64 dB | 20.12 dB (ss_hot) | tone | met |
| s21 at 3.5 GHz | >= 15 dB | 21.73 dB | 20.17 dB (ss_hot) | sp | met |
| op1db | >= 13 dBm | 15.47 dBm | 13.86 dBm (ss_hot) | pcomp | met |
| pae at P1dB, both supplies | >= 15% | 24.9% | 20.8% (ss_hot) | pcomp | met |
| vmax, any MOS terminal pair up to 3 dB compression | <= 1.98 V | 1.620 V | 1.751 V (ff_cold_hicap) | pcomp | met |
| s11, 3.3-3.8 GHz | <= -8 dB | -17.3 dB | -12.5 dB (ss_hot) | sp | met |
| Rollett K, 0.1-12 GHz | > 1 | 319 | 195 (ff_cold_hicap) | sp | met |
| determinant magnitude, 0.1-12 GHz | < 1 | 0.979 | 0.980 (ff_cold, at 0.1 GHz) | sp | met |
| pq, quiescent power | <= 180 mW | 52.5 mW | tt only | idle | met |
| pq_mismatch, 16 samples at tt | <= 180 mW | 50.5-54.5 mW | tt only | idle | met |
| stack_vmax, stack alone to 3 dB compression | <= 1.98 V | 1.635 V | 1.805 V (ff_cold_hicap) | stress | met |
| vmax_ramp (the project's own row), supply ramps, late and missing reference, dc sweeps | <= 1.98 V | 1.821 V | 1.894 V (ff_cold) | idle | met |
| model_agreement: model's op1db against the transistors' | <= 0.5 dB | 0.18 dB | 0.32 dB (ff_cold) | model | met |
| model_op1db: op1db as the model gives it | >= 13 dBm | 15.29 dBm | 13.84 dBm (ss_hot) | model | met |
| bias_loop_pm: the bias reference loop's smallest phase margin, goal 60 deg | >= 45 deg | 55.3 deg | 53.4 deg (ss_cold) | loop | met, below the goal at every corner |
| ampm at P1dB (stretch) | <= 8 deg | 18.3 deg | 19.9 deg (ss_cold) | pcomp | missed, gates nothing |
| aclr, model, 100 MHz OFDM at 6 dB back-off (stretch) | <= -30 dBc | -29.3 dBc | -28.5 dBc (ss_cold) | model | missed at tt, ss_hot, ss_cold; gates nothing |

Unjudged figures at tt: Psat 17.2 dBm, Vds amplitudes at P1dB of 0.59, 0.58, 0.46 and 0.38 V
for M1-M4, deep n-well at most 5.5 V, pcomp's largest drift between a step's last two windows
0.014 dB (at most 0.024 dB at the five corners), every bias node within 0.16 mV of its operating
point 60 ns after the supplies are up (settle_mv, at most 1.14 mV at ss_hot), and the quiet
window before the tone at -139 dBm (at most -127 dBm). With the reference missing for a
microsecond the amplifier draws 3.0 mW (p_noref_mw). The stack carries 8.5 mA (14 uA/um) and
the driver 9.5 mA at tt. The design budgets of 14.5 dBm and 18% are met at every corner but
ss_hot, where op1db is 13.86 dBm (doc/design_review.rst, R1). From the model bench at tt: an
output noise density of -145.5 dBm/Hz (-142.0 to -146.1 at the five corners), the model's
AM-PM at P1dB 19.0 degrees against the transistors' 18.3, and the driver's output P1dB at the
stack gate 2.47 dB above what the stack needs at its P1dB (1.67 dB at ss_hot, against the
plan's 3 dB: R4 in doc/design_review.rst).

Each bench's CPU time at tt, measured with `time` on `signoff sim ... --corner tt`:

| bench | simulated | CPU |
|---|---|---|
| tone | 118 ns at 5 ps, power-up from zero | 5 s |
| sp | op, .sp 0.1-12 GHz in 5 MHz steps, .ac | 3 s |
| pcomp | 217 ns at 5 ps, 19 steps | 9 s |
| idle | three transients at 50 ps (1.2 us in all) and four dc sweeps | 7 s |
| stress | 192 ns at 5 ps, 16 steps | 8 s |
| model | driver and stack blocks (26 and 27 steps), pcomp's transient, .noise, the fits and the OFDM record | 29 s |
| loop | three copies of the amplifier, each an op and two .ac runs of 385 points | 3.5 s |

signoff runs the corners and samples in parallel. The whole of `.ci/run` on a clean clone with an empty HOME
took 2 min 25 s of wall time on 8 cores.

Outside CI, `make crossings`, `make mismatch` and `make vswr` run the benches at the corners
that the specification's ranges allow but the locked corners leave out, over 32 mismatch samples
at the two fast corners, and with the whole amplifier, driver and bias included, into a 2:1 VSWR
load from -16 to +8 dBm of available drive; doc/records.rst holds their results with the run
that made them. Every row is met at the four crossings, op1db only just: 13.02 dBm at ss with R
and C low at 85 C on the low supplies. Into a 2:1 VSWR at ff_cold_hicap, M4 passes 1.98 V from
-11.5 dBm of available drive at the 0 and 45 degree phases, and every device holds at every
phase up to -13.0 dBm; into a matched load the driver's cascode passes 1.98 V from 0.5 dBm. The
antenna port must not see a 2:1 mismatch at full drive (doc/datasheet.rst, ratings).

Planted faults, each a patch in tests/faults/ that `signoff run` applies to a copy: the input dc
block in inres written 3.0 um wide instead of 30 (caught by s11: -0.94 to -0.46 dB at the five
corners in sp on the patched copy, against -12.5 dB at worst without it), the reference loop's
capacitor wired to the reference device's drain, which makes the amplifier oscillate near 0.5
GHz before the tone (caught by main, through the quiet window), and M4's body strap left out of
the layout (caught by lvs), and the drain choke at a quarter of its inductance (caught by
model_op1db: the model gives 10.7 dBm at ff_cold_hicap, and pcomp on the patched copy 7.8-11.1
dBm at tt, ss_hot and both fast corners).

at the two fast corners, and with the stack into a 2:1 VSWR load, and `make reference-step`
steps the bias reference at tt and ss_hot beside the loop bench's margins; doc/records.rst holds
their results with the run that made them. Every row is met at the four crossings, op1db only just: 13.02 dBm at ss with R and C low at 85 C on the low supplies. Into a 2:1 VSWR the
top stack device passes 1.98 V from 0.5 dBm of available drive at the inductive phases at
ff_cold_hicap, so the antenna port must not see a 2:1 mismatch at full drive.

The bias_loop_pm row and the loop bench came after that run: their figures are from `signoff
sim signoff/homstack.toml loop` at each corner at commit 55e16ae (the bias from its schematic,
the stack extracted). The bench cuts the reference loop with a Tian probe at three gates, each
in its own copy of the netlist: xnr's (the main loop, 64.1-68.3 degrees, unity gain at
0.92-1.63 GHz), the follower's (the local loop, 53.4-56.5 degrees at 0.35-0.62 GHz, gain
margin 8.2-9.6 dB) and xnc's (the weak loop through the stack, whose |T| peaks at -48 to -52
dB and never reaches 1, so it has no margin and stays out of pm_deg). At tt the low-frequency
loop gain is +36.3 dB through xnr's cut and +34.3 dB through the follower's, at 0 degrees
(negative feedback), against 36.2 and 34.3 dB worked by hand from the devices' gm and gds at
the same operating point: xnr's 13.0 mS through the cascode into t's 5.5 kilohm (xp1's and the
cascode's output resistances), times the follower's 0.94; in the follower's cut, rtv also
loads vbs with t's 61-fold opposite swing, which lowers the follower's gain to 0.84. The local loop holds the
smallest margin at every corner, under the plan's goal of 60 degrees. `make reference-step`
checks it in time: a fast current kick into the cascode top overshoots 12.9% at tt and 13.3% at
ss_hot, as a two-pole loop with 55 degrees does (doc/records.rst).

Planted faults, each a patch in tests/faults/ that `signoff run` applies to a copy: the bias's
stack reference at a tenth of its width (caught by pq), the reference loop's capacitor wired to
the reference device's drain, which makes the amplifier oscillate near 0.5 GHz before the tone
(caught by main, through the quiet window, and by bias_loop_pm: the follower's cut reads -12 to
-29 degrees on the patched schematic), and M4's body strap left out of the layout (caught
by lvs), and the drain choke at a quarter of its inductance (caught by model_op1db: the model
gives 10.7 dBm at ff_cold_hicap, and pcomp on the patched copy 7.8-11.1 dBm at tt, ss_hot and
both fast corners).

signoff/pending lists what is not yet met or built, with its reason; it is empty: every row
is met at every corner, and what the specification asks for is built, apart from the band
tuning bank and the driver gain step, which it leaves for later. doc/failures.rst records each
design failure and doc/design_review.rst the review findings and their state.

## Release state

`signoff run --release` was run on each configuration at commit 16bd63b (the circuits, benches
and model as committed here): both end in SIGNOFF PASS. `signoff/homstack.toml` passes lock,
spec (14 rows at five corners and the 16 mismatch samples) and faults (3 planted faults each
caught); logic, liberty, arcs and reference are not applicable, since the amplifier has no
logic and no Liberty. `signoff/stack.toml` passes DRC, LVS, extraction, spec (stack_vmax),
lock and its layout fault. No row holds the release open. The two stretch rows are printed and
gate nothing: ampm is missed at every corner (15.6-19.9 degrees against 8) and aclr at tt,
ss_hot and ss_cold (-28.5 to -29.3 dBc against -30; met at the fast corners), with the
model's AM-PM of 16-20 degrees at P1dB as the cause.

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
idle and model from homstack.toml, stress from stack.toml, and any bench added to either),
runs each with `signoff sim` at the corner (`make tt CORNER=ss_hot` for another), and stops
with a non-zero exit at the first bench that fails. At tt it took 1 min 14 s on one core.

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
| tests/ | tests of the measurement, model, netlist and datasheet code; cases/ holds inputs written here, faults/ the planted faults |
