| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 3.9999 |  | ss_hot_lv temp=85.0 vdd=1.62 | 3.9999 | 4 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 5.908 | ns | ff_hot_lv temp=85.0 vdd=1.62 | 5.908 | 7.954 | met on the schematic |
