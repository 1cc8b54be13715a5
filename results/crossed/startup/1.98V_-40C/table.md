| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4.0002 |  | ss_cold_hv temp=-40.0 vdd=1.98 | 4 | 4.0002 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 6.9 | ns | ff_rchigh_cold temp=-40.0 vdd=1.98 | 6.9 | 8.169 | met on the schematic |
