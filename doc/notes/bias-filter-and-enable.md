# Tail bias slow to start, and dead at the slow corner

The first core passed ibias to the RC filter through an nfet switch driven by en, and pulled the tail gate low while en was low.

- At tt the tank did not oscillate 50 ns after en. The filter's 10 kohm and 0.8 pF met the 1.2 pF of the 140-finger tail gate, so the time constant was 25 ns, not the 8 ns planned.
- At ss_cold the tail never turned on. The nfet pass device had its source at the 0.89 V bias and its gate at 1.62 V, so it was nearly off with body effect, and a transmission gate was only slightly better.

Fix: the filter (4 kohm, 0.4 pF, 6.5 ns with the tail gate) stays connected to the reference at all times, and en switches a 60 um nfet in the tail's drain path. The gate keeps full drive, and the mirror sees no source degeneration. The tank now reaches 90% of its swing 25 ns after en at tt (startup bench, start_ns).
