| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4.0001 |  | ss_hot_lv temp=85.0 vdd=1.62 | 4.0001 | 4.0001 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 6.365 | ns | ff_hot_lv temp=85.0 vdd=1.62 | 6.365 | 8.267 | met on the schematic |
