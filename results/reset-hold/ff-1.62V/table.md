| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 3.9999 |  | ff_hot temp=-40.0 vdd=1.62 | 3.9999 | 4 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 4.765 | ns | ff_hot temp=-40.0 vdd=1.62 | 4.765 | 5.595 | met on the schematic |
