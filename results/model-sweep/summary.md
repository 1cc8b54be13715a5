| corner | worst carrier error, 1.70 to 1.90 GHz | slowest done | gain at 1.70 / 1.80 / 1.90 GHz | nonlinearity at 1.70 / 1.80 / 1.90 GHz |
|---|---|---|---|---|
| ff_hot | 7.63 MHz at 1750 MHz | 2.434 us | 2.49 / 3.00 / 3.53 MHz/V | 0.144 / 0.140 / 0.075% |
| ss_cold | 13.52 MHz at 1820 MHz | 2.433 us | 6.07 / 7.12 / 8.29 MHz/V | 0.058 / 0.058 / 0.044% |
| tt | 11.30 MHz at 1840 MHz | 2.434 us | 4.06 / 4.84 / 5.76 MHz/V | 0.085 / 0.072 / 0.058% |
