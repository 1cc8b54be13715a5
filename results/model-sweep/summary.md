| corner | worst carrier error, 1.70 to 1.90 GHz | slowest done | gain at 1.70 / 1.80 / 1.90 GHz | nonlinearity at 1.70 / 1.80 / 1.90 GHz |
|---|---|---|---|---|
| ff_hot | 6.88 MHz at 1740 MHz | 2.434 us | 4.05 / 4.87 / 5.74 MHz/V | 0.047 / 0.054 / 0.058% |
| ss_cold | 13.60 MHz at 1820 MHz | 2.433 us | 4.42 / 5.30 / 6.17 MHz/V | 0.065 / 0.102 / 0.055% |
| tt | 11.37 MHz at 1840 MHz | 2.433 us | 4.71 / 5.51 / 6.56 MHz/V | 0.068 / 0.058 / 0.052% |
