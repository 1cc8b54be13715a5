| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential modulation gain at 1.70, 1.80 and 1.90 GHz | at least 3, at most 8 | 4.3883 | MHz/V | ss_cold ftarget=1700000000.0 | 4.3883 | 5.8189 | met on the schematic |
| deviation from a straight line over -70 to 70 mV, share of full scale | at most 5 | 1.8707 | % | ss_cold ftarget=1700000000.0 | 1.1135 | 1.8707 | met on the schematic |
