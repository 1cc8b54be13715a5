# Calibration run at 3 ps aborted

`make timestep` runs the cal bench at tt and 1.80 GHz with the time step halved to 3 ps. The run stopped at 2.025 us with "Timestep too small", naming the branch of the en source, before the fifth window ended (results/timestep-cal). The same deck at 6 ps finishes at every carrier and corner.

The cause has not been found yet. The en source is static at that time, so the named node is probably only where the solver gave up. The codes run at 3 ps finished and moved every code by 0.61 MHz at most, so the 6 ps step is fine for the frequency. The cal comparison stays open in signoff/pending.
