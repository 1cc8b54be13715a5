| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after en falls for 25 ns once the tank runs, logic held again until the tank has 90% of its swing | at least 0 | 6.784 | ns | ff_rchigh_cold temp=-40.0 vdd=1.98 | 6.784 | 7.983 | met on the schematic |
