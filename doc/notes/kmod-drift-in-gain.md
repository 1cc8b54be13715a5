# Carrier drift read as modulation gain

The kmod bench swept vmod in one direction (-70, -35, 0, 35, 70 mV) and repeated 0 mV at the end. In the signoff run of commit 65977ef the repeat differed from the first 0 mV window by 6 to 43 kHz, because the bias nodes still settle after start-up. On a one-way sweep a drift that is linear in time is also linear in level, so all of it went into the fitted slope. The worst repeat is about 7 kHz for each window step (157 ns at 1.80 GHz), or 0.2 MHz/V on a 35 mV step, which is 4% of a 5 MHz/V gain.

## Fix

- We now sweep -35, 70, 0, -70 and 35 mV between the two 0 mV windows. Level and time index are uncorrelated, and so are level and the square of the time index, so a drift that is linear or quadratic in time leaves the slope unchanged. Of the 120 orders only this one and its mirror image do both, and both put 0 mV in the middle.
- No order keeps a drift out of the nonlinearity of a plain line fit, because the five windows lie at five different times and the fit has no term for time. The drift rate is therefore taken from the two 0 mV windows at the ends, removed about the middle window, and the nonlinearity is fitted to the corrected carriers.
- The bench prints the drift rate (drift_khz_per_us) and the uncorrected nonlinearity (nonlinearity_raw_pct) beside the judged figures. At the drift seen so far, up to about 45 kHz/us, the uncorrected figure would carry about 2% of full scale from drift alone.

The unit tests add a pure linear drift of 40 kHz/us to a straight line and get its gain back to 1e-9, and show that the same drift on the old one-way order moves the gain by more than 2%. The bench itself has not been rerun on the transistors with this order.

## Where the drift comes from

The 0 mV repeat stayed at +46 to +108 kHz after the varactors' bias was fixed (doc/notes/vcm-drift.md). We ran kmod's deck at ss_cold and 1.90 GHz for 1.5 us with vmod held at 0 and the tank's bias nets saved (results/kmod-drift). Only vacc, the wells of the fixed accumulation capacitors, moves with the carrier. Start-up leaves it 5 mV under its final level, and it recovers with a time constant of 470 ns, which is rdrop (54 kohm) against about 8.6 pF at vacc. The carrier follows with 490 ns at 45 MHz/V. The fix is a lower source impedance at vacc, which changes the tank and its layout and is not made yet (signoff/pending, row kmod_repeat).
