# Cross-coupled pair too small to start

With 16 um a side at 0.15 um, the pair needed 1.1 V of Vgs for 1.75 mA, so its gm was about 7 mS a side. Half of that across the tank only just exceeded the loss of the 3 nH, Q = 10 inductor near 2 GHz (about 2.4 mS differential), and the tank did not grow at code 0.

Fix: 40 um a side (ten 4 um fingers). The overdrive falls to about 0.3 V and gm rises to about 12 mS, twice what code 31 at ss_cold needs.
