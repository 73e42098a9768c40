# homstack

homstack is a 3.3-3.8 GHz two-stage power amplifier for SKY130, one per antenna element of a
massive-MIMO transmitter, delivered as hard IP. A cascode driver on 1.8 V feeds a stack of four
nfet_01v8 devices on 3.3 V. Each stack device sits in its own p-well over its own deep n-well,
with its body tied to its source and its deep n-well tied to its drain, as in a silicon-on-insulator
stack. The upper three gates are held by cap_mim_m3_1 capacitors sized so that the four
drain-source swings divide equally and in phase. The drain swings about twice the supply while
each device sees a quarter of it, so the stack drives a bare 50 ohm port with no transformer.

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

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice with
the kit's models by `signoff run signoff/homstack.toml` and `signoff run signoff/stack.toml` at
the five locked corners. The worst corner is the one nearest its limit.

| row | limit | tt | worst corner | bench | state |
|---|---|---|---|---|---|
| main_tt: tone gain at 3.5 GHz, -25 dBm | >= 15 dB | 21.0 dB | tt only | tone | met |
| main: tone gain at every corner | >= 15 dB | 21.0 dB | 18.1 dB (ss_hot); no value at ff_cold_hicap | tone | open: the quiet window fails at ff_cold_hicap |
| s21 at 3.5 GHz | >= 15 dB | 21.1 dB | 17.8 dB (ss_hot) | sp | met |
| op1db | >= 13 dBm | 16.1 dBm | 10.4 dBm (ff_cold) | pcomp | open: early gain droop at ff_cold |
| pae at P1dB, both supplies | >= 15% | 28.4% | 12.1% (ff_cold) | pcomp | open: as op1db |
| vmax, any MOS terminal pair up to 3 dB compression | <= 1.98 V | 1.66 V | 1.88 V (ff_cold_hicap) | pcomp | met |
| s11, 3.3-3.8 GHz | <= -8 dB | -17.2 dB | -12.5 dB (ss_hot) | sp | met |
| Rollett K, 0.1-12 GHz | > 1 | 303 | 155 (ss_cold) | sp | met |
| determinant magnitude, 0.1-12 GHz | < 1 | 0.979 | 0.980 (ff_cold, at 0.1 GHz) | sp | met |
| pq, quiescent power | <= 180 mW | 50.3 mW | tt only | idle | met |
| pq_mismatch, 16 samples at tt | <= 180 mW | 49.7-53.0 mW | tt only | idle | met |
| stack_vmax, stack alone to 3 dB compression | <= 1.98 V | 1.82 V | 1.95 V (ff_cold_hicap) | stress | met on the schematic; layout not drawn |
| ampm at P1dB (stretch) | <= 8 deg | 22.5 deg | 27.5 deg (ss_cold) | pcomp | missed, gates nothing |
| model_agreement, model_op1db, aclr | | | | model | not built |

Unjudged figures at tt (pcomp): small-signal gain 21.0 dB, Psat 17.3 dBm, Vds amplitudes at P1dB
of 0.53, 0.52, 0.53 and 0.51 V for M1-M4, deep n-well at most 5.3 V. The stack carries 8.4 mA
(14 uA/um) and the driver 9 mA at tt. tone's gain at tt (20.95 dB) lies 0.19 dB from sp's S21
(21.14 dB), and every bias node is within 5.1 mV of its operating point 60 ns after the supplies
are up (settle_mv).

Each bench's CPU time at tt, measured with `time` on `signoff sim ... --corner tt` on one core:

| bench | simulated | CPU |
|---|---|---|
| tone | 118 ns at 5 ps, power-up from zero | 20 s (ss_hot: 142 s) |
| sp | op, .sp 0.1-12 GHz in 5 MHz steps, .ac | 1.5 s |
| pcomp | 194 ns at 5 ps, 17 steps | 28 s |
| idle | 126 ns at 50 ps, power-up from zero | 7 s |
| stress | 192 ns at 5 ps, 16 steps | 19 s |

signoff runs the corners and samples in parallel. The whole of `.ci/run` on a clean clone took
2.4 minutes of wall time on 8 cores (10 minutes of CPU).

What is not yet met or built is listed, with its reason, in signoff/pending; doc/failures.rst
records each design failure and doc/design_review.rst the review findings and their state.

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
corner, is the kit's. No copy of the kit's text is
kept in the tree. signoff reads a cell's subcircuits only from its schematic files, so both
configurations list the generated file beside each schematic. doc/failures.rst gives the
figures before and after.

## Running it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Python 3 with pip, and `signoff`, the
sign-off command installed on this machine. Two commands do all set-up:

    make tt      # the whole amplifier at typical: every bench, its figures printed
    make test    # the measurement tests, then signoff run on each configuration in signoff/

`make test` is what CI runs. The last line of each `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason; those rows are not met.

## Layout of the tree

| folder | content |
|---|---|
| circuits/ | one hand-written subcircuit a block: coil, inres, driver, interstage, stack, outnet, bias; pa.sp wires them |
| benches/ | ngspice decks, each with a Python post script where a figure needs one |
| homstack/ | measurements (DFT, P1dB, PAE, vmax, S-parameter figures, the quiet check) and netlist flattening |
| design/ | the gm/ID table of nfet_01v8 and its generator, and the generator of the well junctions |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | the design review table and the design failures |
| tests/ | tests of the measurement code; cases/ holds inputs written here, faults/ the planted faults |
