| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code 0 at the slow corner with the supply at 1.98 V, the crossed point that lowers it | at least 1.94 | 1.9705 | GHz | ss_hot_lv temp=85.0 vdd=1.62 | 1.9705 | 1.9861 | met on the schematic |
| code 31 at the fast corner with the supply at 1.62 V, the crossed point that raises it | at most 1.66 | 1.6551 | GHz | ff_hot_lv temp=85.0 vdd=1.62 | 1.5614 | 1.6551 | met on the schematic |
| swing of codes 0 and 31 at the slow corner, 1.62 V and 85 C | at least 0.4 | 0.48014 | V | ss_hot_lv temp=85.0 vdd=1.62 | 0.48014 | 0.63317 | met on the schematic |
