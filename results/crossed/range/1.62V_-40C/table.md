| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code 0 at the slow corner with the supply at 1.98 V, the crossed point that lowers it | at least 1.94 | 1.9612 | GHz | ss_rclow_cold temp=-40.0 vdd=1.62 | 1.9612 | 1.9659 | met on the schematic |
| code 31 at the fast corner with the supply at 1.62 V, the crossed point that raises it | at most 1.66 | 1.6429 | GHz | ff_cold_lv temp=-40.0 vdd=1.62 | 1.6407 | 1.6429 | met on the schematic |
| swing of codes 0 and 31 at the slow corner, 1.62 V and 85 C | at least 0.4 | 0.65611 | V | ss_rclow_cold temp=-40.0 vdd=1.62 | 0.65611 | 0.69322 | met on the schematic |
