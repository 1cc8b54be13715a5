| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier 100 ns after a change of every bank bit, against the same code 370 ns after it | at most 1 | 0.227 | MHz | ff_rchigh_hot temp=85.0 vdd=1.98 | 0.227 | 0.227 | met on the schematic |
