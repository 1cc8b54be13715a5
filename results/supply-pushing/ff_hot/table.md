| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code 0 at the slow corner with the supply at 1.98 V, the crossed point that lowers it | at least 1.94 | 1.9854 | GHz | ff_hot temp=85.0 vdd=1.98 | 1.9854 | 1.9861 | met on the schematic |
| code 31 at the fast corner with the supply at 1.62 V, the crossed point that raises it | at most 1.66 | 1.6551 | GHz | ff_hot temp=85.0 vdd=1.62 | 1.6546 | 1.6551 | met on the schematic |
| swing of codes 0 and 31 at the slow corner, 1.62 V and 85 C | at least 0.4 | 0.63317 | V | ff_hot temp=85.0 vdd=1.62 | 0.63317 | 0.67731 | met on the schematic |
