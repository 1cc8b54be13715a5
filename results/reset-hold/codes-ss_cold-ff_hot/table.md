| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest coarse frequency (code 0) | at least 1.94 | 1.9454 | GHz | ss_cold | 1.9454 | 1.9685 | met on the schematic |
| lowest coarse frequency (code 31) | at most 1.66 | 1.6565 | GHz | ff_hot | 1.5718 | 1.6565 | met on the schematic |
| largest frequency step between adjacent codes | at most 20 | 16.381 | MHz | ss_cold | 13.149 | 16.381 | met on the schematic |
| smallest frequency fall between adjacent codes | at least 0 | 7.5604 | MHz | ff_hot | 7.5604 | 8.8936 | met on the schematic |
| differential tank swing, peak, lowest over the 32 codes | at least 0.4 | 0.45574 | V | ss_cold | 0.45574 | 0.52903 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of the devices on the tank swing, all codes | at most 1.98 | 1.9723 | V | ff_hot | 1.5958 | 1.9723 | met on the schematic |
