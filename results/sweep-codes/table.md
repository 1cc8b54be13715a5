| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest coarse frequency (code 0) | at least 1.94 | 1.9461 | GHz | ss_cold | 1.9461 | 1.9692 | met on the schematic |
| lowest coarse frequency (code 31) | at most 1.66 | 1.6569 | GHz | ff_hot | 1.572 | 1.6569 | met on the schematic |
| largest frequency step between adjacent codes | at most 20 | 16.38 | MHz | ss_cold | 13.178 | 16.38 | met on the schematic |
| smallest frequency fall between adjacent codes | at least 0 | 7.5803 | MHz | ff_hot | 7.5803 | 8.9799 | met on the schematic |
| differential tank swing, peak, lowest over the 32 codes | at least 0.4 | 0.45196 | V | ss_cold | 0.45196 | 0.52786 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of the devices on the tank swing, all codes | at most 1.98 | 1.9724 | V | ff_hot | 1.5953 | 1.9724 | met on the schematic |
