| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier 100 ns after a change of every bank bit, against the same code 370 ns after it | at most 1 | 0.2455 | MHz | ss_cold_hv temp=-40.0 vdd=1.98 | 0.2134 | 0.2455 | met on the schematic |
