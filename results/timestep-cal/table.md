| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier error after calibration, 1.70, 1.80 and 1.90 GHz | at least -30, at most 30 | -2.409 | MHz | tt ftarget=1800000000.0 tstep=3e-12 | -2.409 | -2.409 | met on the schematic |
| code settled after enable, worst reference phase, 1.70, 1.80 and 1.90 GHz | at most 2.5 | 2.4671 | us | tt ftarget=1800000000.0 tstep=3e-12 | 2.4671 | 2.4671 | met on the schematic |
| carrier error after calibration at 1.80 GHz | at least -30, at most 30 | -2.409 | MHz | tt ftarget=1800000000.0 tstep=3e-12 | -2.409 | -2.409 | met on the schematic |
| code settled after enable at 1.80 GHz, worst reference phase | at most 2.5 | 2.4671 | us | tt ftarget=1800000000.0 tstep=3e-12 | 2.4671 | 2.4671 | met on the schematic |
| supply power after calibration, logic clock gated | at most 25 | 17.66 | mW | tt ftarget=1800000000.0 tstep=3e-12 | 17.66 | 17.66 | met on the schematic |
