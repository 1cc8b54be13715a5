| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4 |  | ss_cold temp=85.0 | 4 | 4 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 7.858 | ns | ss_cold temp=85.0 | 7.858 | 7.858 | met on the schematic |
