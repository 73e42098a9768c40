| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stack alone, largest voltage | at most 1.98 | 1.80 | V | ff_cold_hicap | 1.63 | 1.80 | met |
