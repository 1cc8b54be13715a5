Model at ss_cold, parameters from build/record/results-model-sweep-runs/spec/model/ss_cold

| target | code | carrier | error | done |
|---|---|---|---|---|
| 1700 MHz | 17 | 1.698097 GHz | -1.90 MHz | 2.432 us |
| 1710 MHz | 16 | 1.710379 GHz | +0.38 MHz | 2.432 us |
| 1720 MHz | 15 | 1.722253 GHz | +2.25 MHz | 2.432 us |
| 1730 MHz | 14 | 1.735070 GHz | +5.07 MHz | 2.432 us |
| 1740 MHz | 14 | 1.735070 GHz | -4.93 MHz | 2.432 us |
| 1750 MHz | 13 | 1.748178 GHz | -1.82 MHz | 2.433 us |
| 1760 MHz | 12 | 1.761588 GHz | +1.59 MHz | 2.433 us |
| 1770 MHz | 11 | 1.775311 GHz | +5.31 MHz | 2.433 us |
| 1780 MHz | 11 | 1.775311 GHz | -4.69 MHz | 2.433 us |
| 1790 MHz | 10 | 1.789360 GHz | -0.64 MHz | 2.433 us |
| 1800 MHz | 9 | 1.803748 GHz | +3.75 MHz | 2.433 us |
| 1810 MHz | 9 | 1.803748 GHz | -6.25 MHz | 2.433 us |
| 1820 MHz | 7 | 1.833597 GHz | +13.60 MHz | 2.431 us |
| 1830 MHz | 7 | 1.833597 GHz | +3.60 MHz | 2.431 us |
| 1840 MHz | 6 | 1.849088 GHz | +9.09 MHz | 2.431 us |
| 1850 MHz | 6 | 1.849088 GHz | -0.91 MHz | 2.431 us |
| 1860 MHz | 5 | 1.864978 GHz | +4.98 MHz | 2.431 us |
| 1870 MHz | 4 | 1.881285 GHz | +11.29 MHz | 2.431 us |
| 1880 MHz | 4 | 1.881285 GHz | +1.29 MHz | 2.431 us |
| 1890 MHz | 3 | 1.898028 GHz | +8.03 MHz | 2.431 us |
| 1900 MHz | 3 | 1.898028 GHz | -1.97 MHz | 2.431 us |

| carrier | code | gain | nonlinearity |
|---|---|---|---|
| 1700 MHz | 17 | 4.420 MHz/V | 0.065% |
| 1800 MHz | 9 | 5.298 MHz/V | 0.102% |
| 1900 MHz | 3 | 6.172 MHz/V | 0.055% |
