# Off drivers too weak at ss and -40 C

## Failure

An off unit's switch nodes are held at voff through the bit's off driver, a pfet whose source and well are on voff. voff is 0.66 vdd, as high as an off switch node's oxide allows, so at 1.62 V the driver has only 1.07 V of gate drive, while a standard pfet_01v8's threshold is near 1 V at ss and -40 C. After a change from code 31 to code 0, all 31 units' switch nodes must rise from von to voff. The drivers pull about 3 pC out of voff's divider, voff sagged from 1.07 V to 0.93 V, the drive fell under the threshold, and sb4 took about 200 ns to reach voff.

With the varactors biased from x (doc/notes/vcm-drift.md), codestep at ss_cold (`signoff sim signoff/wrasse_lock.toml codestep --corner ss_cold`) gave 1.0556 MHz between 100 and 370 ns after the change, against the 1 MHz of code_settle. The earlier 0.77 MHz at ss_cold was read while vcm was still drifting after start-up, which moved the carrier the other way. Probe runs of the same deck on the extracted core (varactors on vcm and on x) showed the same sb4 and voff waveforms in both, so the bias change only removed that compensation.

## Attempts

Each probe was the codestep deck at ss_cold cut to 420 ns, with the extracted core edited, the carrier read over 20 ns from 100 ns after the change against the same from 320 ns after:

| Change | Carrier short of settled, 100 ns after |
|---|---|
| none | 1.18 MHz |
| voff capacitor tripled (5.4 pF) | 1.05 MHz |
| off drivers as pfet_01v8_lvt, same widths, l = 0.35 um | 0.25 MHz |

More capacitance on voff does not help, because the driver's own current sets the ramp. The low-threshold pfet does.

## Fix

The five off drivers are pfet_01v8_lvt with l = 0.35 um (the device's shortest), under one lvtn band drawn over the five (layout/wl_vco.py), with bit 4 at seven fingers of 8 um so that it fits its slice. The other bits keep their widths. codestep after the change is in the README's table.
