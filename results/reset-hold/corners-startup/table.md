| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4.0001 |  | ff_hot | 4 | 4.0001 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 5.579 | ns | ff_hot | 5.579 | 6.853 | met on the schematic |
