# Varactor bias that drifted after start-up

## Failure

The varactors' tank sides were biased from vcm, the midpoint of two 100 kohm resistors from vmodp and vmodn, through 20 kohm each. vcm therefore carried the four varactor nodes, about 5.6 pF, through 50 kohm: a time constant near 280 ns. Once the tank swings, the varactors draw a small current of their own at ff_hot (about 40 nA, seen as vcm settling 2.2 mV above the pins' 0.9 V), so vcm rose by 2 mV over about 900 ns after start-up. The fixed capacitors' bias follows vcm through the vacc loop with a gain of 1.5, so vacc fell by about 7 mV with it.

At ff_hot, 1.80 GHz, code 14, with vmod held at 0, the carrier fell from 1.80949 GHz (50 to 150 ns) to 1.80893 GHz (1.85 to 1.95 us), 560 kHz, still moving at the end (probe run on the extracted core of commit 77a3b1b). kmod's full scale there is about 420 kHz, so the drift took the nonlinearity to 7.12% in the CI run of commit 77a3b1b (kmod_linearity, at most 5%), with a repeat of -185 kHz, although its sweep started 450 ns after en. The drift correction in kmod removes a straight line between the two 0 mV windows, and this drift was a decaying exponential.

## Fix

The four 20 kohm bias resistors now hang on x, the node that the vacc loop already holds at vcm through its amplifier. The loop takes the varactors' current at x and its output pfet changes by 40 nA of its 25 uA, so x stays at vcm, and vcm itself carries only its 0.8 pF capacitor and a gate: 40 ns. The loop's second node now sees the varactor network behind 5 kohm; on the same probe run x carries only the tank's second harmonic (7.5 mV at 3.6 GHz) and nothing near the loop's bandwidth (2 uV at 8 MHz).

The same probe with the resistors moved to x: the carrier reads 1.809285 GHz at 150 to 250 ns and 1.809266 GHz at 1.15 us, 19 kHz, and vcm stays at 0.9000 V. kmod's sweep now starts 200 ns after en instead of 450 ns, which also shortens each kmod run by 250 ns of simulated time.

In the layout, the old vcm line along the bank became the bias line (x) and a new met2 line 1 um nearer the axis takes vcm from the two 100 kohm resistors to the amplifier; it crosses the axis on met2 beside the first dummy, since no met3 fits between the band's and the bank's capacitors there (doc/layout.md).
