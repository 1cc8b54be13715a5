# Carrier drift read as modulation gain

The kmod bench swept vmod in one direction (-70, -35, 0, 35, 70 mV) and repeated 0 mV at the end. In the signoff run of commit 65977ef the repeat differed from the first 0 mV window by 6 to 43 kHz, because the bias nodes still settle after start-up. On a one-way sweep a drift that is linear in time is also linear in level, so all of it went into the fitted slope. The worst repeat is about 7 kHz for each window step (157 ns at 1.80 GHz), or 0.2 MHz/V on a 35 mV step, which is 4% of a 5 MHz/V gain.

## Fix

- We now sweep -35, 70, 0, -70 and 35 mV between the two 0 mV windows. Level and time index are uncorrelated, and so are level and the square of the time index, so a drift that is linear or quadratic in time leaves the slope unchanged. Of the 120 orders only this one and its mirror image do both, and both put 0 mV in the middle.
- No order keeps a drift out of the nonlinearity of a plain line fit, because the five windows lie at five different times and the fit has no term for time. The drift rate is therefore taken from the two 0 mV windows at the ends, removed about the middle window, and the nonlinearity is fitted to the corrected carriers.
- The bench prints the drift rate (drift_khz_per_us) and the uncorrected nonlinearity (nonlinearity_raw_pct) beside the judged figures. At the drift seen so far, up to about 45 kHz/us, the uncorrected figure would carry about 2% of full scale from drift alone.

The unit tests add a pure linear drift of 40 kHz/us to a straight line and get its gain back to 1e-9, and show that the same drift on the old one-way order moves the gain by more than 2%. The bench itself has not been rerun on the transistors with this order.
