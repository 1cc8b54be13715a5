# Calibration run at 3 ps aborted

`make timestep` runs the cal bench at tt and 1.80 GHz with the time step halved to 3 ps. The run stopped at 2.025 us with "Timestep too small", naming the branch of the en source, before the fifth window ended (results/timestep-cal). The same deck at 6 ps finishes at every carrier and corner.

## Cause

Two breakpoints about 1e-21 s apart, which ngspice did not merge.

- After landing on a breakpoint, ngspice limits the next step to a tenth of the distance to the following breakpoint. It merges breakpoints only when they are closer than minbreak, whose default in a build with XSPICE is 10 delmin, or 1e-10 of the maximum step: 3e-22 s at 3 ps and 6e-22 s at 6 ps. Two breakpoints a few ulps apart (the spacing of doubles at that time) but farther than minbreak therefore give a step far below one ulp, which does not move the time. Newton fails at that step, the step is cut below delmin (3e-23 s at 3 ps) and the run ends.
- From 1.907 us (2^-19 s) to 3.8 us one ulp is 4.2e-22 s, more than minbreak at 3 ps, so at 3 ps even breakpoints one ulp apart stay separate there.
- The seeded start-up current (trrandom in benches/fixture.spice) sets a breakpoint every 100 ps for the whole run. The reference source sets its own at its corners (25 ns, 25.2 ns, 225.2 ns, 225.4 ns, then every 400 ns), which fall on the same grid but are computed differently, so two values of one instant can differ by an ulp. The first reference edge after 1.907 us is the one at 2.025 us, where the run stopped.
- The en source is named only because its current is nearly zero, which gives it the tightest tolerance in the Newton check.

We reproduced it cheaply, with the same 3 ps step:

| Deck, 3 ps unless noted | Result |
|---|---|
| en source and its inverter, reference source, inverter and 1 kohm, start-up current into two RC loads, 2.1 us | stops with the same message (time 2.0252e-06, timestep 3.75e-24, ven#branch) after 45 s |
| the same at 6 ps | finishes |
| the same without the start-up current | finishes |
| the same with the reference moved 50 ps off the 100 ps grid | finishes |
| the same with the fix below | finishes |
| the logic path of the cal deck (bridges, d_cosim, output cells) with a fixed 449.5 MHz div4 and the start-up current, 2.56 us | stops at 1.291 us with the same kind of message |
| the same with the fix below | finishes, done high |

The logic, the bridges and the tank are not needed for the abort, and the reference is not the only source of such close pairs.

## Fix

The cal deck sets `.option minbreak=1e-16`, so breakpoints closer than 0.1 fs are merged. That is far above the spacing of doubles over the run and 3e-5 of the step, so the integration is unchanged, and the step stays at 3 ps. Any other deck that runs long at 3 ps with the start-up current or with the bridges needs the same option.

## Halved step

With the fix, the cal bench at tt and 1.80 GHz finished at both steps (`signoff sim signoff/wrasse_lock.toml cal --corner tt --samples 0 --at ftarget=1.8e9`, with and without `--at tstep=3e-12`, on the circuits of commit 36bf2d0). At 6 ps it still ends on code 13 at -6.39 MHz, settled at 2.4664 us, as the README lists for the deck without the option. The carrier at each code held during the search is compared below, from 100 ns after the code change to the next change.

| Code held | 6 ps | 3 ps | Move |
|---|---|---|---|
| 16 | 1.760202 GHz | 1.760586 GHz | +0.38 MHz |
| 8 | 1.851988 GHz | 1.852480 GHz | +0.49 MHz |
| 12 | 1.804141 GHz | 1.804571 GHz | +0.43 MHz |
| 14 | 1.781684 GHz | 1.782100 GHz | +0.42 MHz |
| 13 | 1.793554 GHz | 1.793969 GHz | +0.42 MHz |

The last window, at code 13, held 180 div4 edges at 6 ps and 179 at 3 ps, because code 13 sits 6.4 MHz below the target, where 179.4 edges are expected and the phase of div4 against ref decides. The run at 6 ps therefore ends on code 13 (1.7936 GHz, -6.39 MHz) and the run at 3 ps on code 12 (1.8058 GHz, +5.82 MHz). Both are within the row. The different code comes from the one count of phase that the search allows, not from an error of the integration, which moves the carrier by 0.5 MHz at most.
