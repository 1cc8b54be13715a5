| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after en falls for 25 ns once the tank runs, logic held again until the tank has 90% of its swing | at least 0 | 7.519 | ns | ff_rchigh_hot temp=85.0 vdd=1.98 | 7.519 | 7.519 | met on the schematic |
