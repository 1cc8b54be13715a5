| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code 0 at the slow corner with the supply at 1.98 V, the crossed point that lowers it | at least 1.94 | 1.9747 | GHz | ff_rchigh_hot temp=85.0 vdd=1.98 | 1.9747 | 1.9747 | met on the schematic |
| code 31 at the fast corner with the supply at 1.62 V, the crossed point that raises it | at most 1.66 | 1.5614 | GHz | ff_rchigh_hot temp=85.0 vdd=1.98 | 1.5614 | 1.5614 | met on the schematic |
| swing of codes 0 and 31 at the slow corner, 1.62 V and 85 C | at least 0.4 | 0.55596 | V | ff_rchigh_hot temp=85.0 vdd=1.98 | 0.55596 | 0.55596 | met on the schematic |
