# Reset hold too short at slow corners, and not restarted by a short en low

The first wl_endelay delayed en through a kit poly resistor and a MIM (45 kohm, 1.2 pF) into an inverter, which gave 35 to 55 ns.

- With ss devices and res and cap low at 1.62 V, the delay shrank to about 33 ns, while the slowest mismatch sample of the tank started in about 40 ns.
- The start spreads from 13 ns (ff, 1.62 V, -40 C) to 47 to 52 ns (ss_cold at 85 C, where the tank grows with a time constant of 5.7 ns against 2.6 ns at tt). A fixed delay must cover the slowest start with its own spread at every corner, and every ns of it counts at ss_cold and -40 C, where the calibration settled in 2.476 us of its 2.5 us with the 54 ns hold.
- When en was low for 25 ns and rose again, the logic was released 0.2 ns later, because nothing discharged the capacitor.

Note that start_ns is partly random. The seeded start-up current across the tank takes its values after every random draw in the netlist, including the kit's mismatch parameters at zero, so one added dummy device moved start_ns at tt from 20.9 to 23.2 ns. The hold must therefore follow the tank, not a corner table.

## Fix

The logic is now released by the tank's own amplitude. Two nfet followers on tankp and tankn share an 8-unit tail with two devices of the same size whose gates sit at the tank's common mode (vdd, through the centre tap). A cap on their common source holds the peak of the higher side. Until the swing reaches the threshold, the common-mode pair keeps more than its 3-unit load, so the detector output stays low. It trips at 95 to 140 mV a side (lowest at -40 C, highest at 85 C), against at least 180 mV a side at full swing, and about 0.1 mV that a self-oscillating first divider leaves on a dead tank. A unit here is a long nfet on the ibias node, about 1.2 uA.

After the trip, a ramp of 4 units into about 35 fF adds 5 to 8 ns while the tank goes on to 90% of its swing. It trips when it reaches the reference diode's Vgs, so the time does not move with vdd. The ramp then latches at vdd, so a later dip in swing at a code step cannot reset the logic. While en is low, the ramp is cleared and the NOR with en bar holds enlogic low, so enlogic falls within 0.25 ns of en and the next hold starts from zero. While en is low a long nfet also pulls the peak node down, so the detector is idle again within 3 ns of the swing vanishing, where it took 6 to 15 ns without it.

The followers load each tank node with about 2 fF, which lowers code 0 by 0.4 to 0.7 MHz in the startup bench. The offset margin against a false trip at rest is 36 mV at ss and -40 C, with a sigma of 6.8 mV over 60 mismatch samples of the cell alone (the least was 18 mV).

## Failures on the way

- With a standard pfet turning the detector output into a logic level, the logic was released with a dead tank at ss and -40 C. The detector output rests one nfet Vgs (about 0.85 V) below vdd, which is below the pfet's threshold there. A low-Vt pfet fixed it.
- Followers of 3 um lowered code 0 by 1.0 MHz and code 31 by 0.7 MHz at tt. Followers of 1 um cost 0.3 MHz but gave only 4 sigma of offset margin with a useful threshold, so 1.5 um was chosen.
- The threshold scales with the followers' subthreshold slope, so it is 40% higher at 85 C than at -40 C for a given ratio of tail to load. A load of 3 of 8 units balances the offset margin at -40 C against the trip at 85 C, where ss_cold gives only 0.39 V of peak swing.

## Results

Figures from results/reset-hold, in ns. Hold runs from en to enlogic, start from en to 90% of the tank's swing, and the margin is hold less start (rows reset_hold and reset_rehold).

| Case | Hold | Start | Margin |
|---|---|---|---|
| tt | 29.7 | 23.9 | 5.8 |
| ss_cold (ss, 1.62 V, -40 C, res and cap high) | 29.0 | 22.2 | 6.8 |
| ff_hot (ff, 1.98 V, 85 C, res and cap low) | 27.5 | 21.8 | 5.7 |
| ss, 1.98 V, -40 C | 25.8 | 19.3 | 6.5 |
| ss, 1.62 V, 85 C | 60.2 | 52.4 | 7.8 |
| ff, 1.62 V, 85 C | 31.6 | 26.0 | 5.6 |
| ff, 1.62 V, -40 C | 17.4 | 12.8 | 4.5 |
| ss, res and cap low, 1.62 V, -40 C | 23.0 | 17.7 | 5.3 |
| ss, res and cap low, 1.62 V, 85 C | 37.0 | 31.1 | 6.0 |
| 20 mismatch samples, ss_cold, -40 C | 19.0 to 29.8 | 12.2 to 22.9 | 6.2 to 8.2 |
| 20 mismatch samples, ss_cold, 85 C | 32.0 to 56.9 | 24.7 to 48.6 | 6.4 to 11.8 |
| en low for 25 ns and high again, tt | 28.2 | 22.1 | 6.0 |
| en low for 25 ns and high again, ss_cold | 29.3 | 22.2 | 7.0 |
| en low for 25 ns and high again, ff_hot | 26.8 | 21.0 | 5.9 |
| en low for 25 ns and high again, ss, 1.62 V, 85 C | 53.4 | 45.4 | 8.0 |

The hold is 27.5 to 29.7 ns at the locked corners, against 35 to 54 ns before, and 17 to 60 ns over every case. It passes 50 ns only where the tank itself needs more than 44 ns (ss at 85 C). In the re-enable runs enlogic falls 0.10 to 0.23 ns after en.
