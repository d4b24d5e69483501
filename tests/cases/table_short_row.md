| Row | Limit | Worst | Unit |
|---|---|---|---|
| Upper -3 dB corner at 10 pA | at least 300 | 1213.7 |
