| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier error after calibration, 1.70, 1.80 and 1.90 GHz | at least -30, at most 30 |  | MHz |  |  |  | not measured |
| code settled after enable, worst reference phase, 1.70, 1.80 and 1.90 GHz | at most 2.5 |  | us |  |  |  | not measured |
| carrier error after calibration at 1.80 GHz | at least -30, at most 30 |  | MHz |  |  |  | not measured |
| code settled after enable at 1.80 GHz, worst reference phase | at most 2.5 |  | us |  |  |  | not measured |
| supply power after calibration, logic clock gated | at most 25 |  | mW |  |  |  | not measured |
