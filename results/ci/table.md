| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier error after calibration, 1.70, 1.80 and 1.90 GHz | at least -30, at most 30 | 7.325 | MHz | tt ftarget=1900000000.0 | -3.12 | 7.325 | met on the schematic |
| code settled after enable, worst reference phase, 1.70, 1.80 and 1.90 GHz | at most 2.5 | 2.446 | us | tt ftarget=1700000000.0 | 2.4434 | 2.446 | met on the schematic |
| carrier error after calibration at 1.80 GHz | at least -30, at most 30 | 3.553 | MHz | ss_cold ftarget=1800000000.0 | -0.828 | 3.553 | met on the schematic |
| code settled after enable at 1.80 GHz, worst reference phase | at most 2.5 | 2.4451 | us | tt ftarget=1800000000.0 | 2.4399 | 2.4451 | met on the schematic |
| supply power after calibration, logic clock gated | at most 25 | 18.399 | mW | tt ftarget=1900000000.0 | 18.358 | 18.399 | met on the schematic |
| highest coarse frequency (code 0) | at least 1.94 | 1.9498 | GHz | ss_cold | 1.9498 | 1.9851 | met on the schematic |
| lowest coarse frequency (code 31) | at most 1.66 | 1.6546 | GHz | ff_hot | 1.55 | 1.6546 | met on the schematic |
| largest frequency step between adjacent codes | at most 20 | 18.113 | MHz | ss_cold | 13.983 | 18.113 | met on the schematic |
| smallest frequency fall between adjacent codes | at least 0 | 8.0108 | MHz | ff_hot | 8.0108 | 8.9455 | met on the schematic |
| differential tank swing, peak, lowest over the 32 codes | at least 0.4 | 0.55774 | V | ss_cold | 0.55774 | 0.68011 | met on the schematic |
| differential modulation gain at 1.70, 1.80 and 1.90 GHz | at least 3, at most 8 | 2.6627 | MHz/V | ff_hot ftarget=1700000000.0 | 2.6627 | 7.294 | missed on the schematic |
| deviation from a straight line over -70 to 70 mV, share of full scale | at most 5 | 2.4694 | % | ff_hot ftarget=1700000000.0 | 0.91732 | 2.4694 | met on the schematic |
| tank frequency over divide-by-4 frequency after enable | at least 3.96, at most 4.04 | 4.0001 |  | ff_hot | 4 | 4.0001 | met on the schematic |
| tank frequency over divide-by-4 frequency, 20 mismatch samples at 1.62 V, -40 and 85 C | at least 3.96, at most 4.04 | 4.0002 |  | ss_cold temp=-40 sample 20 | 3.9999 | 4.0002 | met on the schematic |
| model calibrated code less the transistors' calibrated code, 1.80 GHz | at least -1, at most 1 | 1 |  | tt | 0 | 1 | met on the schematic |
| model frequency at the transistors' calibrated code less the transistors' calibrated carrier, 1.80 GHz | at least -8, at most 8 | 1.612 | MHz | ff_hot | -0.524 | 1.612 | met on the schematic |
| self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| clock period closed by the flow (550 MHz or faster) | at most 1.8182 | 1.8182 | ns | tt | 1.8182 | 1.8182 | met |
| on-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| worst setup slack, slow and fast libraries | at least 0 | 0.0766 | ns | tt | 0.0766 | 0.0766 | met |
| worst hold slack, slow and fast libraries | at least 0 | 0.1274 | ns | tt | 0.1274 | 0.1274 | met |
| violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| phase noise at 400 kHz from 1.8 GHz, estimate from .noise | at most -107 | -116.01 | dBc/Hz | ff_hot | -117.05 | -116.01 | met on the schematic (stretch) |
| largest gate-source, gate-drain or drain-source voltage of the devices on the tank swing, all codes | at most 1.98 | 1.9135 | V | ff_hot | 1.7914 | 1.9135 | met on the schematic |
| logic held in reset until the tank has 90% of its swing | at least 0 | 6.136 | ns | ff_hot | 6.136 | 8.452 | met on the schematic |
| carrier 100 ns after a change of every bank bit, against the same code 370 ns after it | at most 1 | 0.2435 | MHz | ss_cold | 0.0418 | 0.2435 | met on the schematic |
| code 0 at the slow corner with the supply at 1.98 V, the crossed point that lowers it | at least 1.94 | 1.95 | GHz | ss_cold vdd=1.98 | 1.95 | 1.95 | met on the schematic |
| code 31 at the fast corner with the supply at 1.62 V, the crossed point that raises it | at most 1.66 | 1.6552 | GHz | ff_hot vdd=1.62 | 1.6552 | 1.6552 | met on the schematic |
| swing of codes 0 and 31 at the slow corner, 1.62 V and 85 C | at least 0.4 | 0.48029 | V | ss_cold temp=85 | 0.48029 | 0.48029 | met on the schematic |
| after en falls for 25 ns once the tank runs, logic held again until the tank has 90% of its swing | at least 0 | 5.875 | ns | ff_hot | 5.875 | 8.184 | met on the schematic |
