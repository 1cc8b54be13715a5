| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4.0001 |  | ss_cold temp=-40.0 | 4 | 4.0001 | met on the schematic |
| tank frequency over divide-by-4 frequency, 20 mismatch samples at 1.62 V, -40 and 85 C | at least 3.96, at most 4.04 | 3.9998 |  | ss_cold temp=85.0 sample 15 | 3.9998 | 4.0001 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 6.853 | ns | ss_cold temp=-40.0 | 6.853 | 7.858 | met on the schematic |
