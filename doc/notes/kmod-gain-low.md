# Modulation gain at the bottom of its window

The first modulation pair had four 5 um fingers a side. At tt the kmod bench measured 3.10 MHz/V at 1.80 GHz (code 12) and 2.33 MHz/V at 1.70 GHz (code 21), under the 3 MHz/V of the kmod_gain row. A scratch run with twice the varactor gave no more gain (2.57 against 2.19 MHz/V at code 21, two-point sweeps).

Cause: the control side of each varactor had no RF ground on chip. vmodp and vmodn were fed only through the 1 kohm of the pins, so they carried about 0.25 V peak-to-peak of carrier, and a larger varactor only pushed more carrier onto its own control node. The fine varactors had the same weakness on vfine, and their 100 kohm bias let the tank drift for several hundred ns after start-up, which showed as a repeat error of -70 to +28 kHz at 0 mV.

Fix: 1.8 pF MIM decoupling on vmodp, vmodn and vfine inside wl_tank, seven 4.7 um fingers a side for the modulation pair, and 20 kohm in place of 100 kohm on the fine-varactor bias. The kmod sweep starts 150 ns after en, once the bias nodes have settled.
