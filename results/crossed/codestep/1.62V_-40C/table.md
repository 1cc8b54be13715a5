| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier 100 ns after a change of every bank bit, against the same code 370 ns after it | at most 1 | 0.1123 | MHz | ss_rclow_cold temp=-40.0 vdd=1.62 | 0.0981 | 0.1123 | met on the schematic |
