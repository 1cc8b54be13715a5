| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after en falls for 25 ns once the tank runs, logic held again until the tank has 90% of its swing | at least 0 | 5.365 | ns | ff_cold_lv temp=-40.0 vdd=1.62 | 5.365 | 6.389 | met on the schematic |
