| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after en falls for 25 ns once the tank runs, logic held again until the tank has 90% of its swing | at least 0 | 6.008 | ns | ff_hot | 6.008 | 6.966 | met on the schematic |
