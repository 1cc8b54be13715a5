Model at ff_hot, parameters from build/record/results-model-sweep-runs/spec/model/ff_hot

| target | code | carrier | error | done |
|---|---|---|---|---|
| 1700 MHz | 26 | 1.696961 GHz | -3.04 MHz | 2.434 us |
| 1710 MHz | 24 | 1.714696 GHz | +4.70 MHz | 2.432 us |
| 1720 MHz | 24 | 1.714696 GHz | -5.30 MHz | 2.432 us |
| 1730 MHz | 23 | 1.723775 GHz | -6.22 MHz | 2.433 us |
| 1740 MHz | 21 | 1.742374 GHz | +2.37 MHz | 2.433 us |
| 1750 MHz | 21 | 1.742374 GHz | -7.63 MHz | 2.433 us |
| 1760 MHz | 19 | 1.761588 GHz | +1.59 MHz | 2.432 us |
| 1770 MHz | 18 | 1.771436 GHz | +1.44 MHz | 2.432 us |
| 1780 MHz | 17 | 1.781452 GHz | +1.45 MHz | 2.432 us |
| 1790 MHz | 16 | 1.791639 GHz | +1.64 MHz | 2.432 us |
| 1800 MHz | 15 | 1.803816 GHz | +3.82 MHz | 2.433 us |
| 1810 MHz | 15 | 1.803816 GHz | -6.18 MHz | 2.433 us |
| 1820 MHz | 13 | 1.825161 GHz | +5.16 MHz | 2.432 us |
| 1830 MHz | 13 | 1.825161 GHz | -4.84 MHz | 2.432 us |
| 1840 MHz | 12 | 1.836121 GHz | -3.88 MHz | 2.432 us |
| 1850 MHz | 11 | 1.847281 GHz | -2.72 MHz | 2.433 us |
| 1860 MHz | 10 | 1.858648 GHz | -1.35 MHz | 2.433 us |
| 1870 MHz | 9 | 1.870226 GHz | +0.23 MHz | 2.432 us |
| 1880 MHz | 8 | 1.882024 GHz | +2.02 MHz | 2.432 us |
| 1890 MHz | 7 | 1.894048 GHz | +4.05 MHz | 2.431 us |
| 1900 MHz | 6 | 1.906306 GHz | +6.31 MHz | 2.431 us |

| carrier | code | gain | nonlinearity |
|---|---|---|---|
| 1700 MHz | 26 | 2.492 MHz/V | 0.144% |
| 1800 MHz | 15 | 2.995 MHz/V | 0.140% |
| 1900 MHz | 6 | 3.534 MHz/V | 0.075% |
