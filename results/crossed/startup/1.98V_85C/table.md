| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4.0002 |  | ff_rchigh_hot temp=85.0 vdd=1.98 | 4.0002 | 4.0002 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 7.695 | ns | ff_rchigh_hot temp=85.0 vdd=1.98 | 7.695 | 7.695 | met on the schematic |
