| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 3.9999 |  | ss_low temp=-40.0 | 3.9999 | 4 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 5.229 | ns | ss_low temp=-40.0 | 5.229 | 5.998 | met on the schematic |
