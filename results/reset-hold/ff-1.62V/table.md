| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 3.9999 |  | ff_hot temp=-40.0 vdd=1.62 | 3.9999 | 3.9999 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 4.768 | ns | ff_hot temp=-40.0 vdd=1.62 | 4.768 | 5.601 | met on the schematic |
