| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 3.4647 |  | ss_cold temp=85.0 | 3.4647 | 4 | missed on the schematic |
| tank frequency over divide-by-4 frequency, 20 mismatch samples at 1.62 V, -40 and 85 C | at least 3.96, at most 4.04 | 3.2115 |  | ss_cold temp=85.0 sample 15 | 3.2115 | 4.0003 | missed on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 6.846 | ns | ss_cold temp=-40.0 | 6.846 | 7.858 | met on the schematic |
