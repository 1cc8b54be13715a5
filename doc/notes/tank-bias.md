# Tank bias that moved with vdd and did not settle

The first tank took every bias from one resistor ladder on vdd: the accumulation capacitors' wells at vdd/4, the varactors' tank sides at vdd/2 (vmid), and the bank's off and on levels at vdd/2 and 3% of vdd through the same taps.

## Failures

- Supply pushing. The tank's common mode is vdd, so the fixed capacitors saw 0.75 vdd across their oxide, and their C moves by about 6%/V there (pfet accumulation, 1.2 to 1.5 V). The fine pair sat at vdd/2 against a fixed vfine. Code 31 at ff, 85 C moved by 16 MHz and code 0 at ss, -40 C by 22 MHz between 1.62 and 1.98 V, so code 31 reached only 1.672 GHz at 1.62 V and code 0 only 1.9225 GHz at 1.98 V. The locked corners pair each process with the supply that favours it, so they did not show it.
- Bank levels that did not settle. The pfet that passed vmid to an off bit had its body at vdd, about 0.8 V of back bias, and stayed off at ss, -40 C. The bit-4 switch nodes sat near 0 V for 600 ns after a change from code 31 to code 0. At tt and ff_hot vmid sagged by 70 and 220 mV when 16 units turned off, which moved the varactors' bias, and the carrier climbed for 600 ns.
- Swing at slow and hot. With 3.5 mA the swing at code 31 was 0.397 V at ss, 1.70 V, 85 C, under the 0.4 V row.

## Fix

- vcm, the common mode of vmodp and vmodn through 100 kohm a side, biases the tank side of both varactor pairs through x, the bias loop's copy of it (below, and doc/notes/vcm-drift.md). It is the one level at the pins that follows neither vdd nor the corner, and nothing draws DC current from it.
- The fixed capacitors' wells sit at vacc = vdd - 1.35 V. A five-transistor amplifier holds a resistor's top at vcm, so 25 uA flows in it, and a copy of that current flows through 1.5 times the resistance from vdd to vacc. The ratio of two resistors of one kind sets the 1.35 V at every corner. The remaining supply term is the output conductance of the sink at vacc, which sees only 0.27 V at 1.62 V: vdd - vacc moves by about 30 mV over 1.62 to 1.98 V.
- voff and von come from their own divider (about 210 uA) with 1.8 pF on each tap, and bias no varactor. The off drivers are pfets with their well at voff, so they have no back bias, and low-threshold ones (doc/notes/off-driver-threshold.md).
- Tail current 4.4 mA (44 fingers of 8 um).
- The fixed capacitors and the bank unit were trimmed again for the new corner spread, which is now set by temperature rather than supply, and then on the extracted core.

Supply pushing on the range bench is now under 1 MHz at codes 0 and 31 at every locked corner (results/supply-pushing).

## Failures on the way

- The first off drivers, pfets of 4 um with their well at voff = 0.62 vdd, had only 1.0 V of drive at ss, 1.62 V, -40 C, where the pfet threshold is close to 1 V (a w = 8 um pfet passes 18 uA at 1.0 V and 91 uA at 1.13 V there). The bit-4 switch nodes charged in a ramp of 2.3 mV/ns, and code 0 read 5.2 MHz under its settled value 100 ns after the change from code 31 (codestep, ss_cold). voff went up and the off drivers widened to 64 um for bit 4, scaled by the bit.
- With voff at 0.69 vdd and the tail at 4 mA, the codes bench gave 1.9914 V on the LSB switch at ff_hot. An on switch's nodes ripple about 0.1 V below von, and its gate rises 30 mV above vdd. von went from 3% to 6% of vdd, which gave 1.9347 V.
- Raising the tail to 4.4 mA for swing at slow and hot (0.419 V at 4 mA on the extracted core) raises an off switch node's swing to about 0.64 V at ff_hot, so voff came down to 0.66 vdd (1.07 V of drive at ss, 1.62 V, -40 C). codestep at ss_cold then gives 0.77 MHz against the 1 MHz row, the thinnest margin of the bank levels.
- The OTA's tail took its bias from a node called ibias inside wl_tank, which was not a port, so the loop floated and vacc sat 1.06 V below vdd at 1.62 V and 1.69 V at 1.98 V. wl_tank now has the port.
