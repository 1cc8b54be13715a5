Model at ss_cold, parameters from build/record/results-model-sweep-runs/spec/model/ss_cold

| target | code | carrier | error | done |
|---|---|---|---|---|
| 1700 MHz | 16 | 1.710447 GHz | +10.45 MHz | 2.432 us |
| 1710 MHz | 16 | 1.710447 GHz | +0.45 MHz | 2.432 us |
| 1720 MHz | 15 | 1.722471 GHz | +2.47 MHz | 2.432 us |
| 1730 MHz | 14 | 1.735258 GHz | +5.26 MHz | 2.432 us |
| 1740 MHz | 14 | 1.735258 GHz | -4.74 MHz | 2.432 us |
| 1750 MHz | 13 | 1.748334 GHz | -1.67 MHz | 2.433 us |
| 1760 MHz | 12 | 1.761710 GHz | +1.71 MHz | 2.433 us |
| 1770 MHz | 11 | 1.775397 GHz | +5.40 MHz | 2.433 us |
| 1780 MHz | 11 | 1.775397 GHz | -4.60 MHz | 2.433 us |
| 1790 MHz | 10 | 1.789409 GHz | -0.59 MHz | 2.433 us |
| 1800 MHz | 9 | 1.803758 GHz | +3.76 MHz | 2.433 us |
| 1810 MHz | 9 | 1.803758 GHz | -6.24 MHz | 2.433 us |
| 1820 MHz | 7 | 1.833523 GHz | +13.52 MHz | 2.431 us |
| 1830 MHz | 7 | 1.833523 GHz | +3.52 MHz | 2.431 us |
| 1840 MHz | 6 | 1.848968 GHz | +8.97 MHz | 2.431 us |
| 1850 MHz | 6 | 1.848968 GHz | -1.03 MHz | 2.431 us |
| 1860 MHz | 5 | 1.864811 GHz | +4.81 MHz | 2.431 us |
| 1870 MHz | 4 | 1.881068 GHz | +11.07 MHz | 2.431 us |
| 1880 MHz | 4 | 1.881068 GHz | +1.07 MHz | 2.431 us |
| 1890 MHz | 3 | 1.897758 GHz | +7.76 MHz | 2.431 us |
| 1900 MHz | 3 | 1.897758 GHz | -2.24 MHz | 2.431 us |

| carrier | code | gain | nonlinearity |
|---|---|---|---|
| 1700 MHz | 16 | 6.072 MHz/V | 0.058% |
| 1800 MHz | 9 | 7.121 MHz/V | 0.058% |
| 1900 MHz | 3 | 8.291 MHz/V | 0.044% |
