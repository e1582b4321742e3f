| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after start-up | at least 2.425, at most 2.575 | 2.5 | V | tt iload=0.001 | 2.5 | 2.5 | met on the schematic |
