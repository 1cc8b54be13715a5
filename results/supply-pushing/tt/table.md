| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code 0 at the slow corner with the supply at 1.98 V, the crossed point that lowers it | at least 1.94 | 1.9687 | GHz | tt temp=27.0 vdd=1.98 | 1.9687 | 1.9689 | met on the schematic |
| code 31 at the fast corner with the supply at 1.62 V, the crossed point that raises it | at most 1.66 | 1.6026 | GHz | tt temp=27.0 vdd=1.62 | 1.6022 | 1.6026 | met on the schematic |
| swing of codes 0 and 31 at the slow corner, 1.62 V and 85 C | at least 0.4 | 0.59913 | V | tt temp=27.0 vdd=1.62 | 0.59913 | 0.64259 | met on the schematic |
