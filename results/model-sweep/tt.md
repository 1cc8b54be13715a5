Model at tt, parameters from build/record/results-model-sweep-runs/spec/model/tt

| target | code | carrier | error | done |
|---|---|---|---|---|
| 1700 MHz | 20 | 1.708210 GHz | +8.21 MHz | 2.432 us |
| 1710 MHz | 20 | 1.708210 GHz | -1.79 MHz | 2.432 us |
| 1720 MHz | 19 | 1.718865 GHz | -1.13 MHz | 2.433 us |
| 1730 MHz | 18 | 1.729722 GHz | -0.28 MHz | 2.433 us |
| 1740 MHz | 17 | 1.740788 GHz | +0.79 MHz | 2.433 us |
| 1750 MHz | 16 | 1.752069 GHz | +2.07 MHz | 2.433 us |
| 1760 MHz | 15 | 1.763908 GHz | +3.91 MHz | 2.432 us |
| 1770 MHz | 14 | 1.775647 GHz | +5.65 MHz | 2.432 us |
| 1780 MHz | 14 | 1.775647 GHz | -4.35 MHz | 2.432 us |
| 1790 MHz | 12 | 1.799847 GHz | +9.85 MHz | 2.431 us |
| 1800 MHz | 12 | 1.799847 GHz | -0.15 MHz | 2.431 us |
| 1810 MHz | 11 | 1.812323 GHz | +2.32 MHz | 2.433 us |
| 1820 MHz | 10 | 1.825063 GHz | +5.06 MHz | 2.433 us |
| 1830 MHz | 10 | 1.825063 GHz | -4.94 MHz | 2.433 us |
| 1840 MHz | 8 | 1.851370 GHz | +11.37 MHz | 2.431 us |
| 1850 MHz | 8 | 1.851370 GHz | +1.37 MHz | 2.431 us |
| 1860 MHz | 7 | 1.864957 GHz | +4.96 MHz | 2.432 us |
| 1870 MHz | 6 | 1.878848 GHz | +8.85 MHz | 2.432 us |
| 1880 MHz | 6 | 1.878848 GHz | -1.15 MHz | 2.432 us |
| 1890 MHz | 5 | 1.893055 GHz | +3.05 MHz | 2.432 us |
| 1900 MHz | 4 | 1.907588 GHz | +7.59 MHz | 2.432 us |

| carrier | code | gain | nonlinearity |
|---|---|---|---|
| 1700 MHz | 20 | 4.714 MHz/V | 0.068% |
| 1800 MHz | 12 | 5.514 MHz/V | 0.058% |
| 1900 MHz | 4 | 6.561 MHz/V | 0.052% |
