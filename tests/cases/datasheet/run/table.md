| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Two-sided row | at least 1, at most 3 | 1.2 | V | tt iload=0 | 1.2 | 2.9 | met on the schematic |
| Row with a maximum | at most 5 | 6 | ns | ff_hot iload=0.001 | 3 | 6 | missed on the schematic |
| Row with a minimum | at least 2 | 2.2 | V | tt iload=0.001 | 2.2 | 2.5 | met on the schematic |
| Stretch row | at least 26 | 13.272 | dB | ss_cold iload=0.001 | 13.272 | 30.268 | missed on the schematic (stretch) |
| Row at the typical corner only | at most 600 | 554.35 | uA | tt iload=0 | 554.35 | 554.35 | met on the schematic |
| Row over mismatch samples | at least 2 | 2.1 | V | tt iload=0.001 sample 2 | 2.1 | 2.3 | met on the schematic |
| Row without a figure | at most 20 |  | % |  |  |  | not measured |
| A project row | at most 1 | 0 | V | tt | 0 | 0 | met on the schematic |
