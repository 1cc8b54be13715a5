# Modulation gain outside 3 to 8 MHz/V at the corners

The kmod_gain row missed on three attempts, recorded here with the C-V record that found the cause. The fourth attempt biases the pair on its accumulation edge and meets the row at all nine points.

## Attempt 1: four 5 um fingers a side, no decoupling

At tt the kmod bench measured 3.10 MHz/V at 1.80 GHz (code 12) and 2.33 MHz/V at 1.70 GHz (code 21). A scratch run with twice the varactor gave no more gain (2.57 against 2.19 MHz/V at code 21, two-point sweeps).

Cause: the control side of each varactor had no RF ground on chip. vmodp and vmodn were fed only through the 1 kohm of the pins, so they carried about 0.25 V peak-to-peak of carrier, and a larger varactor only pushed more carrier onto its own control node. The fine varactors had the same weakness on vfine, and their 100 kohm bias let the tank drift for several hundred ns after start-up.

## Attempt 2: decoupling, 27 um a side

1.8 pF MIM decoupling on vmodp, vmodn and vfine inside wl_tank, six 4.5 um fingers a side (33 um had given 5.2 and 7.5 MHz/V at 1.70 and 1.90 GHz at tt), 20 kohm in place of 100 kohm on the fine-varactor bias, and the kmod sweep started 150 ns after en. The signoff run of commit 65977ef gave:

| Corner | 1.70 GHz | 1.80 GHz | 1.90 GHz |
|---|---|---|---|
| tt | 4.57 | 5.53 | 6.60 |
| ss_cold | 6.76 | 7.73 | 8.45 |
| ff_hot | 2.83 | 3.47 | 4.10 |

Nonlinearity stays between 0.37 and 2.0%. The gain moves by a factor of 2.06 from ff_hot to ss_cold at one carrier, and the cube law adds 1.40 from 1.70 to 1.90 GHz, while the row allows 8/3 = 2.67 in all. No size of this varactor fits.

## Attempt 3: bias from the common mode of vmod

The tank side of the pair was biased from vmid = vdd/2, while vmod sits at 0.9 V, so the varactors' bias moved by 90 mV between 1.62 and 1.98 V. Biasing the tank side from the common mode of vmodp and vmodn (100 kohm from each pin, decoupled) holds both at Vgw = -vmod/2 at every supply. It made the spread worse: 8.79 MHz/V at ss_cold, 1.90 GHz, and 2.67 at ff_hot, 1.70 GHz (`signoff sim signoff/wrasse_lock.toml kmod --corner C --samples 0 --at ftarget=F`). The supply shift had been partly cancelling the process and temperature shift of the C-V curve, so attempt 2's design is kept.

## The C-V record

The cause of the spread is where the pair sits on its C-V curve. `make varactor-cv` runs one varactor of the pair (pfet_01v8, w = 4.5 um, l = 0.5 um, m = 6, gate against its joined source, drain and well) at 1.8 GHz from -0.6 to 1.0 V at each corner (results/varactor-cv). Its accumulation edge is steepest at Vgw = +0.125 V at ss_cold, +0.26 V at tt and +0.38 V at ff_hot, and the pair sits at Vgw = 0, the foot of that edge, where the small-signal slope is 124, 63 and 39 fF/V.

A varactor under a large swing acts by its first-harmonic capacitance, C(Vgw + A cos t) weighted by sin^2 t over a cycle, so the swing matters. On the extracted core the pair sees 0.29 to 0.40 V peak, rising with the carrier: 0.29 to 0.32 V at 1.70 GHz and 0.39 to 0.40 V at 1.90 GHz over the corners (results/varactor-cv/swing.txt: 300 ns at vmod = 0 with the code that each of the nine kmod runs of the CI run of commit 645da43 found). At those swings and Vgw = 0 the weighted slope is 118 to 100 fF/V at ss_cold, 82 to 83 at tt and 49 to 54 at ff_hot. With the cube of the carrier that predicts a spread of 2.83 over the nine points, against 2.74 measured (7.29 over 2.66 MHz/V) and the 2.67 that the row allows.

Biased on the edge the slope hardly moves with the corner: at Vgw = +0.2 V it is 96 to 114 fF/V over the nine points, a spread of 1.41 with the cube law, and 1.36 at +0.225 V. The larger swing at 1.90 GHz also lowers the slope there, which takes part of the cube law back. The pair's bias has to move onto the edge, with the offset taken from this record. These figures are for the six-finger pair of the first three attempts. `make varactor-cv` now records the five-finger pair of attempt 4, whose capacitance and slope are five sixths of these at every bias and whose edge sits at the same Vgw.

## Attempt 4: the pair on its accumulation edge

Both varactors now rest at Vgw = +0.225 V, on the edge, where the record above gives a spread of 1.36. The p side's gate sits that far above x and the n side's well that far below it. Each offset is half of the bias loop's current vcm/rx, copied by xoffp (half of xasrc) and xoffn (half of xadn), in one 18 kohm unit of rx's two, so it is vcm/4 at every supply and resistor corner. xoffp's current enters x through roffp and xoffn takes it out through roffn, so no net current reaches x, where 1 uA would move vacc by 54 mV. On the edge the slope at tt is 1.28 times that at the foot, so the pair went from six fingers a side to five.

The copies take the last fingers of the islands of the devices they copy, and roffp and roffn sit beside rx. modbp runs along the bank to the tankp band, and modbn beside it and across the axis to the tankn band, so the two bands stay mirror images. The tank's rest capacitance moved with the change: on the drawn core code 0 at ss_cold fell by 1.5 MHz and code 31 at ff_hot by 1.0 MHz (`signoff sim signoff/wrasse_lock.toml codes` on the drawn core with the old fingers, a run whose output was not kept). The accumulation capacitors' fingers went from 4.555 to 4.545 um (about 7.5 fF a side), after which `make wiring-spread` gives code 0 at ss, -40 C, 1.62 V of 1.9431 GHz with the tank wiring 30% high and code 31 at ff, 85 C, 1.62 V of 1.6577 GHz with it 15% low (results/wiring-spread), 3.1 and 2.3 MHz inside the rows.

`signoff sim signoff/wrasse_lock.toml kmod --samples 0` on commit 8a17bbc (results/kmod-edge) gave, in MHz/V:

| Corner | 1.70 GHz | 1.80 GHz | 1.90 GHz |
|---|---|---|---|
| tt | 4.73 | 5.34 | 5.82 |
| ss_cold | 4.39 | 5.00 | 5.64 |
| ff_hot | 4.43 | 4.75 | 5.34 |

The gain spans 4.39 to 5.82 MHz/V, a spread of 1.33, inside the specification's 3 to 8 MHz/V and the project's aim of 3.5 to 7. The nonlinearity is 1.11 to 1.87%, against 0.92 to 2.47% at the foot. What moved the gain is where the pair sits against the edge, which each corner shifts. At 1.70 GHz the gain at ss_cold, tt and ff_hot is now 4.39, 4.73 and 4.43 MHz/V, where at the foot it was 6.05, 4.07 and 2.66. From 1.70 to 1.90 GHz it still rises, by 1.21 to 1.28 against the cube law's 1.40, because the larger swing at 1.90 GHz lowers the slope on the edge.

A first cut with full copies into two units in parallel (9 kohm) was simulated before the layout was drawn, on the extracted netlist with the devices added by hand (results/kmod-edge/first-cut). Its gain was the same within 1% (4.40 to 5.84 MHz/V), with a nonlinearity of 0.90 to 1.58%. A vmod step moves charge onto the varactor's tank side, which relaxes through 20 plus 9 kohm there and through 20 plus 18 kohm in the drawn design. Half copies were drawn because they fit the existing islands and halve the current that a mismatch of the two copies leaves at x.

At each process with the supply at 1.62 and 1.98 V and the temperature at -40 and 85 C, the points that the locked corners leave out, the gain stays within 4.16 to 5.97 MHz/V and the nonlinearity within 1.16 to 1.87% (`make kmod-crossed`, 36 runs, results/kmod-crossed). The lowest gain, 4.16 MHz/V, is at tt, -40 C, 1.98 V and 1.70 GHz.

The offsets come out as designed. At ss_cold and 1.90 GHz modbp sits 224 mV above x and modbn 226 mV below it, and from 200 ns, where the sweep starts, to 1.45 us they move by under 0.2 mV (results/kmod-drift-edge, the drift trace run again with both nodes saved). The 0 mV repeat is +50 to +110 kHz, as at the foot (+46 to +108 kHz), and that trace shows it still comes from vacc alone (doc/notes/kmod-drift-in-gain.md).
