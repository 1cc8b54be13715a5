| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after en falls for 25 ns once the tank runs, logic held again until the tank has 90% of its swing | at least 0 | 8.182 | ns | ss_cold temp=85.0 | 8.182 | 8.182 | met on the schematic |
