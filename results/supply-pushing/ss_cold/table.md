| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code 0 at the slow corner with the supply at 1.98 V, the crossed point that lowers it | at least 1.94 | 1.9501 | GHz | ss_cold temp=-40.0 vdd=1.62 | 1.9501 | 1.9504 | met on the schematic |
| code 31 at the fast corner with the supply at 1.62 V, the crossed point that raises it | at most 1.66 | 1.5495 | GHz | ss_cold temp=-40.0 vdd=1.62 | 1.5493 | 1.5495 | met on the schematic |
| swing of codes 0 and 31 at the slow corner, 1.62 V and 85 C | at least 0.4 | 0.55394 | V | ss_cold temp=-40.0 vdd=1.62 | 0.55394 | 0.59868 | met on the schematic |
