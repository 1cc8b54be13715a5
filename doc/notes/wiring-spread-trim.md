# Range top missed with the tank wiring 30% high

## Failure

The plan asks for the range rows to be run once with the tank wiring scaled to both ends of the spread between Magic's low and high extraction styles, -15% and +30%, which CI's nominal extraction never sees. `make wiring-spread` scales every wiring capacitance on tankp and tankn in the extracted core (scripts/scale_wiring.py, about 121 fF a side at nominal) and runs the range bench at ss, -40 C and ff, 85 C, each at 1.62 and 1.98 V.

With the accumulation capacitors' fingers at 4.58 um (the trim on the nominal extraction), on the tank with the varactors biased from x (doc/notes/vcm-drift.md), that run gave:

| Wiring | code 0, ss, -40 C, 1.62 / 1.98 V | code 31, ff, 85 C, 1.62 / 1.98 V |
|---|---|---|
| x0.85 | 1.9490 / 1.9491 GHz | 1.6553 / 1.6547 GHz |
| x1.30 | 1.9386 / 1.9387 GHz | 1.6477 / 1.6471 GHz |

Code 0 at ss with the wiring 30% high misses range_top (at least 1.94 GHz) by 1.4 MHz, while code 31 at ff with the wiring 15% low keeps 4.7 MHz under range_bottom (at most 1.66 GHz). The nominal trim had left the two ends unequal margins.

## Fix

Fixed capacitance came out of both ends at once. A femtofarad less a side raises code 0 by about 0.22 MHz and code 31 by about 0.12 MHz (df/f = dC/2C, with about 4.4 pF a side at code 0 and 6.6 pF at code 31), so taking out about 18 fF a side leaves about 2.5 MHz at each end. The accumulation capacitors' fingers went from 4.58 to 4.555 um, 0.55% of their 3.4 pF a side. The figures after the trim are in results/wiring-spread (`make wiring-spread`), and the README's table gives them.
