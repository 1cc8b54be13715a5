| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest coarse frequency (code 0) | at least 1.94 | 1.946 | GHz | ss_cold | 1.946 | 1.9667 | met on the schematic |
| lowest coarse frequency (code 31) | at most 1.66 | 1.6552 | GHz | ff_hot | 1.5713 | 1.6552 | met on the schematic |
| largest frequency step between adjacent codes | at most 20 | 16.433 | MHz | ss_cold | 13.187 | 16.433 | met on the schematic |
| smallest frequency fall between adjacent codes | at least 0 | 7.4857 | MHz | ff_hot | 7.4857 | 8.9906 | met on the schematic |
| differential tank swing, peak, lowest over the 32 codes | at least 0.4 | 0.44357 | V | ss_cold | 0.44357 | 0.52135 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of the devices on the tank swing, all codes | at most 1.98 | 1.9627 | V | ff_hot | 1.5796 | 1.9627 | met on the schematic |
