Model at tt, parameters from build/record/results-model-sweep-runs/spec/model/tt

| target | code | carrier | error | done |
|---|---|---|---|---|
| 1700 MHz | 21 | 1.697888 GHz | -2.11 MHz | 2.434 us |
| 1710 MHz | 20 | 1.708339 GHz | -1.66 MHz | 2.434 us |
| 1720 MHz | 19 | 1.718985 GHz | -1.02 MHz | 2.433 us |
| 1730 MHz | 18 | 1.729832 GHz | -0.17 MHz | 2.433 us |
| 1740 MHz | 17 | 1.740888 GHz | +0.89 MHz | 2.433 us |
| 1750 MHz | 16 | 1.752158 GHz | +2.16 MHz | 2.433 us |
| 1760 MHz | 15 | 1.763937 GHz | +3.94 MHz | 2.432 us |
| 1770 MHz | 14 | 1.775664 GHz | +5.66 MHz | 2.432 us |
| 1780 MHz | 14 | 1.775664 GHz | -4.34 MHz | 2.432 us |
| 1790 MHz | 13 | 1.787628 GHz | -2.37 MHz | 2.433 us |
| 1800 MHz | 12 | 1.799837 GHz | -0.16 MHz | 2.433 us |
| 1810 MHz | 11 | 1.812300 GHz | +2.30 MHz | 2.433 us |
| 1820 MHz | 10 | 1.825025 GHz | +5.02 MHz | 2.433 us |
| 1830 MHz | 10 | 1.825025 GHz | -4.98 MHz | 2.433 us |
| 1840 MHz | 8 | 1.851301 GHz | +11.30 MHz | 2.431 us |
| 1850 MHz | 8 | 1.851301 GHz | +1.30 MHz | 2.431 us |
| 1860 MHz | 7 | 1.864871 GHz | +4.87 MHz | 2.432 us |
| 1870 MHz | 6 | 1.878745 GHz | +8.75 MHz | 2.432 us |
| 1880 MHz | 6 | 1.878745 GHz | -1.25 MHz | 2.432 us |
| 1890 MHz | 5 | 1.892933 GHz | +2.93 MHz | 2.432 us |
| 1900 MHz | 4 | 1.907447 GHz | +7.45 MHz | 2.432 us |

| carrier | code | gain | nonlinearity |
|---|---|---|---|
| 1700 MHz | 21 | 4.064 MHz/V | 0.085% |
| 1800 MHz | 12 | 4.842 MHz/V | 0.072% |
| 1900 MHz | 4 | 5.763 MHz/V | 0.058% |
