| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tone gain, typical | at least 15 | 21.5 | dB | tt | 21.5 | 21.5 | met on the schematic |
| S21 at 3.5 GHz \| pads included | at least 15 | 20.1 | dB | ss_hot | 20.1 | 27.4 | met on the schematic |
| quiescent power in every mismatch sample | at most 180 | 54.547 | mW | tt sample 2 | 50.463 | 54.547 | met on the schematic |
| model against transistors | at most 0.5 |  | dB |  |  |  | not measured |
| AM-PM at P1dB | at most 8 | 19.9 | deg | ss_cold | 15.6 | 19.9 | missed on the schematic (stretch) |
| largest voltage over the supply ramps | at most 1.98 | 1.89 | V | ff_cold | 1.75 | 1.89 | met on the schematic |
