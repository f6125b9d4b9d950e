| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Efficiency, full light | at least 50 | 58.53 | % | fast_hot light=1.0 | 58.53 | 61.293 | met on the schematic |
| model_agreement | at most 3 |  | points |  |  |  | not measured |
| Storage drain \| dark | at most 5 | 3.6033 | uA | fast_hot pd=1 vdd=0.95 | 0.011 | 3.6033 | met on the schematic |
