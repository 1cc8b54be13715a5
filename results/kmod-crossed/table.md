| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential modulation gain at 1.70, 1.80 and 1.90 GHz | at least 3, at most 8 | 4.1567 | MHz/V | tt ftarget=1700000000.0 temp=-40.0 vdd=1.98 | 4.1567 | 5.9681 | met on the schematic |
| deviation from a straight line over -70 to 70 mV, share of full scale | at most 5 | 1.8707 | % | ss_cold ftarget=1700000000.0 temp=-40.0 vdd=1.62 | 1.1639 | 1.8707 | met on the schematic |
