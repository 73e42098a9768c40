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

RESULTS_TABLE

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
| design/ | the gm/ID table of nfet_01v8 and its generator |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | the design review table and the design failures |
| tests/ | tests of the measurement code; cases/ holds inputs written here, faults/ the planted faults |
