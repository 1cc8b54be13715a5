| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier error after calibration, 1.70, 1.80 and 1.90 GHz | at least -30, at most 30 | -7.352 | MHz | tt ftarget=1900000000.0 | -7.352 | -0.98 | met on the schematic |
| code settled after enable, worst reference phase, 1.70, 1.80 and 1.90 GHz | at most 2.5 | 2.444 | us | tt ftarget=1700000000.0 | 2.4429 | 2.444 | met on the schematic |
| carrier error after calibration at 1.80 GHz | at least -30, at most 30 | -8.796 | MHz | ff_hot ftarget=1800000000.0 | -8.796 | 3.471 | met on the schematic |
| code settled after enable at 1.80 GHz, worst reference phase | at most 2.5 | 2.4432 | us | ss_cold ftarget=1800000000.0 | 2.4386 | 2.4432 | met on the schematic |
| supply power after calibration, logic clock gated | at most 25 | 18.416 | mW | tt ftarget=1900000000.0 | 18.382 | 18.416 | met on the schematic |
| highest coarse frequency (code 0) | at least 1.94 | 1.95 | GHz | ss_cold | 1.95 | 1.9853 | met on the schematic |
| lowest coarse frequency (code 31) | at most 1.66 | 1.6547 | GHz | ff_hot | 1.5496 | 1.6547 | met on the schematic |
| largest frequency step between adjacent codes | at most 20 | 18.171 | MHz | ss_cold | 14.001 | 18.171 | met on the schematic |
| smallest frequency fall between adjacent codes | at least 0 | 7.9924 | MHz | ff_hot | 7.9924 | 8.9542 | met on the schematic |
| differential tank swing, peak, lowest over the 32 codes | at least 0.4 | 0.55729 | V | ss_cold | 0.55729 | 0.68044 | met on the schematic |
| differential modulation gain at 1.70, 1.80 and 1.90 GHz | at least 3, at most 8 | 4.3883 | MHz/V | ss_cold ftarget=1700000000.0 | 4.3883 | 5.8189 | met on the schematic |
| deviation from a straight line over -70 to 70 mV, share of full scale | at most 5 | 1.8707 | % | ss_cold ftarget=1700000000.0 | 1.1135 | 1.8707 | met on the schematic |
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4.0002 |  | ss_cold | 3.9999 | 4.0002 | met on the schematic |
| tank frequency over divide-by-4 frequency, 20 mismatch samples at 1.62 V, -40 and 85 C | at least 3.96, at most 4.04 | 4.0002 |  | ss_cold temp=-40 sample 9 | 3.9999 | 4.0002 | met on the schematic |
| model calibrated code less the transistors' calibrated code, 1.80 GHz | at least -1, at most 1 | 1 |  | tt | 0 | 1 | met on the schematic |
| model frequency at the transistors' calibrated code less the transistors' calibrated carrier, 1.80 GHz | at least -8, at most 8 | 1.578 | MHz | ff_hot | -0.485 | 1.578 | met on the schematic |
| self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| clock period closed by the flow (550 MHz or faster) | at most 1.8182 | 1.8182 | ns | tt | 1.8182 | 1.8182 | met |
| on-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| worst setup slack, slow and fast libraries | at least 0 | 0.0766 | ns | tt | 0.0766 | 0.0766 | met |
| worst hold slack, slow and fast libraries | at least 0 | 0.1274 | ns | tt | 0.1274 | 0.1274 | met |
| violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| phase noise at 400 kHz from 1.8 GHz, estimate from .noise | at most -107 | -116.01 | dBc/Hz | ff_hot | -117.06 | -116.01 | met on the schematic (stretch) |
| largest gate-source, gate-drain or drain-source voltage of the devices on the tank swing, all codes | at most 1.98 | 1.9137 | V | ff_hot | 1.7961 | 1.9137 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 5.863 | ns | ff_hot | 5.863 | 8.445 | met on the schematic |
| carrier 100 ns after a change of every bank bit, against the same code 370 ns after it | at most 1 | 0.2546 | MHz | ss_cold | 0.0492 | 0.2546 | met on the schematic |
| code 0 at the slow corner with the supply at 1.98 V, the crossed point that lowers it | at least 1.94 | 1.9504 | GHz | ss_cold vdd=1.98 | 1.9504 | 1.9504 | met on the schematic |
| code 31 at the fast corner with the supply at 1.62 V, the crossed point that raises it | at most 1.66 | 1.6551 | GHz | ff_hot vdd=1.62 | 1.6551 | 1.6551 | met on the schematic |
| swing of codes 0 and 31 at the slow corner, 1.62 V and 85 C | at least 0.4 | 0.48014 | V | ss_cold temp=85 | 0.48014 | 0.48014 | met on the schematic |
| after en falls for 25 ns once the tank runs, logic held again until the tank has 90% of its swing | at least 0 | 5.923 | ns | ff_hot | 5.923 | 8.361 | met on the schematic |
