| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code 0 at the slow corner with the supply at 1.98 V, the crossed point that lowers it | at least 1.94 |  | GHz |  |  |  | not measured |
| code 31 at the fast corner with the supply at 1.62 V, the crossed point that raises it | at most 1.66 |  | GHz |  |  |  | not measured |
| swing of codes 0 and 31 at the slow corner, 1.62 V and 85 C | at least 0.4 |  | V |  |  |  | not measured |
