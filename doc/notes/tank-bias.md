# Tank bias that moved with vdd and did not settle

The first tank took every bias from one resistor ladder on vdd: the accumulation capacitors' wells at vdd/4, the varactors' tank sides at vdd/2 (vmid), and the bank's off and on levels at vdd/2 and 3% of vdd through the same taps.

## Failures

- Supply pushing. The tank's common mode is vdd, so the fixed capacitors saw 0.75 vdd across their oxide, and their C moves by about 6%/V there (pfet accumulation, 1.2 to 1.5 V). The fine pair sat at vdd/2 against a fixed vfine. Code 31 at ff, 85 C moved by 16 MHz and code 0 at ss, -40 C by 22 MHz between 1.62 and 1.98 V, so code 31 reached only 1.672 GHz at 1.62 V and code 0 only 1.9225 GHz at 1.98 V. The locked corners pair each process with the supply that favours it, so they did not show it.
- Bank levels that did not settle. The pfet that passed vmid to an off bit had its body at vdd, about 0.8 V of back bias, and stayed off at ss, -40 C. The bit-4 switch nodes sat near 0 V for 600 ns after a change from code 31 to code 0. At tt and ff_hot vmid sagged by 70 and 220 mV when 16 units turned off, which moved the varactors' bias, and the carrier climbed for 600 ns.
- Swing at slow and hot. With 3.5 mA the swing at code 31 was 0.397 V at ss, 1.70 V, 85 C, under the 0.4 V row.

## Fix

- vcm, the common mode of vmodp and vmodn through 100 kohm a side, biases the tank side of both varactor pairs. It is the one level at the pins that follows neither vdd nor the corner, and nothing draws DC current from it.
- The fixed capacitors' wells sit at vacc = vdd - 1.35 V. A five-transistor amplifier holds a resistor's top at vcm, so 25 uA flows in it, and a copy of that current flows through 1.5 times the resistance from vdd to vacc. The ratio of two resistors of one kind sets the 1.35 V at every corner. The remaining supply term is the output conductance of the sink at vacc, which sees only 0.27 V at 1.62 V: vdd - vacc moves by about 30 mV over 1.62 to 1.98 V.
- voff (0.62 vdd) and von (3% of vdd) come from their own 230 uA divider with 1.8 pF on each tap, and bias no varactor. The off drivers are pfets with their well at voff, so they have no back bias and keep about 1 V of drive at 1.62 V.
- Tail current 4 mA (160 fingers).
- The fixed capacitors and the bank unit were trimmed again for the new corner spread, which is now set by temperature rather than supply.

Runs: `signoff sim signoff/wrasse_lock.toml range` and `codestep` at the corners and crossed points, recorded under results/tank-bias/ and results/crossed/.
