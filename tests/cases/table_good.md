| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Upper -3 dB corner at 10 pA (extracted) | at least 300 | 1213.7 | Hz | ff_70C_1v62 | 1213.7 | 1222 | met on the schematic |
| Test buffer phase margin | at least 55 | 78.9 | deg | ff_70C_1v62 | 78.9 | 81.4 | met on the schematic |
