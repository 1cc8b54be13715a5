| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model calibrated code less the transistors' calibrated code, 1.80 GHz | at least -1, at most 1 | 1 |  | tt | 0 | 1 | met on the schematic |
| model frequency at the transistors' calibrated code less the transistors' calibrated carrier, 1.80 GHz | at least -8, at most 8 | 1.578 | MHz | ff_hot | -0.485 | 1.578 | met on the schematic |
