# Reset hold too short at slow corners, and not restarted by a short en low

The first wl_endelay delayed en through a kit poly resistor and a MIM (45 kohm, 1.2 pF) into an inverter, which gave 35 to 55 ns.

- With ss devices and res and cap low at 1.62 V, the delay shrank to about 33 ns, while the slowest mismatch sample of the tank started in about 40 ns.
- The start spreads from 12 ns (ff at 1.62 V and -40 C, and some mismatch samples at ss_cold) to about 51 ns (ss_cold at 85 C, where the tank grows with a time constant of 5.7 ns against 2.6 ns at tt). A fixed delay must cover the slowest start with its own spread at every corner, and every ns of it counts at ss_cold and -40 C, where the calibration settled in 2.476 us of its 2.5 us with the 54 ns hold.
- When en was low for 25 ns and rose again, the logic was released 0.2 ns later, because nothing discharged the capacitor.

Note that start_ns is partly random. The seeded start-up current across the tank takes its values after every random draw in the netlist, including the kit's mismatch parameters at zero, so one added dummy device moved start_ns at tt from 20.9 to 23.2 ns. The hold must therefore follow the tank, not a corner table.

## Fix

The logic is now released by the tank's own amplitude. Two nfet followers on tankp and tankn share an 8-unit tail with two devices of the same size whose gates sit at the tank's common mode (vdd, through the centre tap). A cap on their common source holds the peak of the higher side. Until the swing reaches the threshold, the common-mode pair keeps more than its 3-unit load, so the detector output stays low. It trips at 95 to 140 mV a side (lowest at -40 C, highest at 85 C), against at least 175 mV a side at full swing, and about 0.1 mV that a self-oscillating first divider leaves on a dead tank. A unit here is a long nfet on the ibias node, about 1.2 uA.

After the trip, a ramp of 4 units into about 35 fF adds 5 to 8 ns while the tank goes on to 90% of its swing. It trips when it reaches the reference diode's Vgs, so the time does not move with vdd. The ramp then latches at vdd, so a later dip in swing at a code step cannot reset the logic. While en is low, the ramp is cleared and the NOR with en bar holds enlogic low, so enlogic falls within 0.3 ns of en and the next hold starts from zero. While en is low a long nfet also pulls the peak node down, so the detector is idle again within 3 ns of the swing vanishing, where it took 6 to 15 ns without it.

The followers load each tank node with about 2 fF, which lowers code 0 by 0.4 to 0.7 MHz in the startup bench. The codes bench with them gave range_top 1.9454 GHz at ss_cold (1.9461 before) and range_bottom 1.6565 GHz at ff_hot (1.6569 before). The offset margin against a false trip at rest is 36 mV at ss and -40 C, with a sigma of 6.8 mV over 60 mismatch samples of the cell alone (the least was 18 mV).

## Failures on the way

- With a standard pfet turning the detector output into a logic level, the logic was released with a dead tank at ss and -40 C. The detector output rests one nfet Vgs (about 0.85 V) below vdd, which is less than the pfet's threshold there. A low-Vt pfet fixed it.
- Followers of 3 um lowered code 0 by 1.0 MHz and code 31 by 0.7 MHz at tt. Followers of 1 um cost 0.3 MHz but gave only 4 sigma of offset margin with a useful threshold, so 1.5 um was chosen.
- The threshold scales with the followers' subthreshold slope, so it is 40% higher at 85 C than at -40 C for a given ratio of tail to load. A load of 3 of 8 units balances the offset margin at -40 C against the trip at 85 C, where ss_cold gives only 0.39 V of peak swing.

## Results

Figures from results/reset-hold, in ns. Hold runs from en to enlogic, start from en to 90% of the tank's swing, and the margin is hold less start (rows reset_hold and reset_rehold).

| Case | Hold | Start | Margin |
|---|---|---|---|
| tt | 30.9 | 25.1 | 5.8 |
| ss_cold (ss, 1.62 V, -40 C, res and cap high) | 28.7 | 21.8 | 6.9 |
| ff_hot (ff, 1.98 V, 85 C, res and cap low) | 28.8 | 23.2 | 5.6 |
| ss, 1.98 V, -40 C | 25.6 | 19.0 | 6.7 |
| ss, 1.62 V, 85 C | 58.3 | 50.5 | 7.9 |
| ff, 1.62 V, 85 C | 33.9 | 28.3 | 5.6 |
| ff, 1.62 V, -40 C | 17.6 | 12.8 | 4.8 |
| ss, res and cap low, 1.62 V, -40 C | 23.5 | 18.3 | 5.2 |
| ss, res and cap low, 1.62 V, 85 C | 37.9 | 31.9 | 6.0 |
| 20 mismatch samples, ss_cold, -40 C | 19.6 to 29.5 | 12.2 to 22.5 | 6.5 to 8.3 |
| 20 mismatch samples, ss_cold, 85 C | 33.0 to 58.9 | 24.4 to 50.9 | 6.4 to 10.2 |
| en low for 25 ns and high again, tt | 27.7 | 21.6 | 6.0 |
| en low for 25 ns and high again, ss_cold | 28.7 | 21.8 | 7.0 |
| en low for 25 ns and high again, ff_hot | 25.9 | 19.9 | 6.0 |
| en low for 25 ns and high again, ss, 1.62 V, 85 C | 50.9 | 42.8 | 8.2 |

The hold is 28.7 to 30.9 ns at the locked corners, against 35 to 54 ns before, and 17.6 to 58.9 ns over every case. It passes 50 ns only where the tank itself needs more than 42 ns (ss at 85 C). In the re-enable runs enlogic falls 0.13 to 0.30 ns after en. A scratch copy of the re-enable deck at code 0, where the swing is largest, gave margins of 8.0 ns at ss_cold and 6.2 ns at ff_hot.
