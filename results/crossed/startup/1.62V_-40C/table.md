| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4.0002 |  | ss_rclow_cold temp=-40.0 vdd=1.62 | 4 | 4.0002 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 5.35 | ns | ff_cold_lv temp=-40.0 vdd=1.62 | 5.35 | 6.634 | met on the schematic |
