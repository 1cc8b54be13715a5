| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after en falls for 25 ns once the tank runs, logic held again until the tank has 90% of its swing | at least 0 | 5.86 | ns | ff_hot_lv temp=85.0 vdd=1.62 | 5.86 | 7.816 | met on the schematic |
