| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier 100 ns after a change of every bank bit, against the same code 370 ns after it | at most 1 | 0.2664 | MHz | ss_hot_lv temp=85.0 vdd=1.62 | 0.0423 | 0.2664 | met on the schematic |
