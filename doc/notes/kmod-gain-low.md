# Modulation gain outside 3 to 8 MHz/V at the corners

The kmod_gain row is not met yet. Three attempts are recorded here.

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

Biased on the edge the slope hardly moves with the corner: at Vgw = +0.2 V it is 96 to 114 fF/V over the nine points, a spread of 1.41 with the cube law, and 1.36 at +0.225 V. The larger swing at 1.90 GHz also lowers the slope there, which takes part of the cube law back. The pair's bias has to move onto the edge, with the offset taken from this record. That is the fourth attempt, which changes the tank and its layout and is not made yet.
