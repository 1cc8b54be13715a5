Model at ff_hot, parameters from build/record/results-model-sweep-runs/spec/model/ff_hot

| target | code | carrier | error | done |
|---|---|---|---|---|
| 1700 MHz | 26 | 1.697019 GHz | -2.98 MHz | 2.434 us |
| 1710 MHz | 24 | 1.714784 GHz | +4.78 MHz | 2.432 us |
| 1720 MHz | 24 | 1.714784 GHz | -5.22 MHz | 2.432 us |
| 1730 MHz | 22 | 1.733119 GHz | +3.12 MHz | 2.433 us |
| 1740 MHz | 22 | 1.733119 GHz | -6.88 MHz | 2.433 us |
| 1750 MHz | 20 | 1.752056 GHz | +2.06 MHz | 2.433 us |
| 1760 MHz | 19 | 1.761759 GHz | +1.76 MHz | 2.432 us |
| 1770 MHz | 18 | 1.771626 GHz | +1.63 MHz | 2.432 us |
| 1780 MHz | 17 | 1.781661 GHz | +1.66 MHz | 2.432 us |
| 1790 MHz | 16 | 1.791868 GHz | +1.87 MHz | 2.432 us |
| 1800 MHz | 15 | 1.803859 GHz | +3.86 MHz | 2.432 us |
| 1810 MHz | 14 | 1.814454 GHz | +4.45 MHz | 2.432 us |
| 1820 MHz | 14 | 1.814454 GHz | -5.55 MHz | 2.432 us |
| 1830 MHz | 12 | 1.836218 GHz | +6.22 MHz | 2.432 us |
| 1840 MHz | 12 | 1.836218 GHz | -3.78 MHz | 2.432 us |
| 1850 MHz | 11 | 1.847398 GHz | -2.60 MHz | 2.433 us |
| 1860 MHz | 10 | 1.858784 GHz | -1.22 MHz | 2.433 us |
| 1870 MHz | 9 | 1.870384 GHz | +0.38 MHz | 2.432 us |
| 1880 MHz | 8 | 1.882203 GHz | +2.20 MHz | 2.432 us |
| 1890 MHz | 7 | 1.894250 GHz | +4.25 MHz | 2.431 us |
| 1900 MHz | 6 | 1.906531 GHz | +6.53 MHz | 2.431 us |

| carrier | code | gain | nonlinearity |
|---|---|---|---|
| 1700 MHz | 26 | 4.050 MHz/V | 0.047% |
| 1800 MHz | 15 | 4.866 MHz/V | 0.054% |
| 1900 MHz | 6 | 5.743 MHz/V | 0.058% |
