| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4.0001 |  | ss_cold vdd=1.98 | 4.0001 | 4.0001 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 6.674 | ns | ss_cold vdd=1.98 | 6.674 | 6.674 | met on the schematic |
