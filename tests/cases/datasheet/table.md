| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal loop gain at the oscillation frequency, lowest of the 64 codes | at least 3 | 3.1 | V/V | ss temp=85 | 3.1 | 7.2 | met on the schematic |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Model frequency against the transistors, worst of the 64 codes | at most 10 |  | ppm |  |  |  | not measured |
