| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest coarse frequency (code 0) | at least 1.94 | 1.96 | GHz | tt tstep=3e-12 | 1.96 | 1.96 | met on the schematic |
| lowest coarse frequency (code 31) | at most 1.66 | 1.6159 | GHz | tt tstep=3e-12 | 1.6159 | 1.6159 | met on the schematic |
| largest frequency step between adjacent codes | at most 20 | 14.934 | MHz | tt tstep=3e-12 | 14.934 | 14.934 | met on the schematic |
| smallest frequency fall between adjacent codes | at least 0 | 8.6488 | MHz | tt tstep=3e-12 | 8.6488 | 8.6488 | met on the schematic |
| differential tank swing, peak, lowest over the 32 codes | at least 0.4 | 0.49673 | V | tt tstep=3e-12 | 0.49673 | 0.49673 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of the devices on the tank swing, all codes | at most 1.98 | 1.7773 | V | tt tstep=3e-12 | 1.7773 | 1.7773 | met on the schematic |
