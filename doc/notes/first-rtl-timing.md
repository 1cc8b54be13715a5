# First calibration RTL missed 550 MHz

The straightforward first RTL preloaded the LFSR through a mux and held it with an enable mux. Mapped on sky130_fd_sc_hd at the slow corner (ss, 1.60 V, -40 C) and repaired without placement, its worst flop-to-flop slack at 550 MHz was -0.71 ns. A flop's clock-to-output alone is about 0.8 ns there, so only one XOR fits after it.

Fix: a Galois LFSR whose XOR bits all take a shift bit as input, a restart that forces only the shift bits over the two edges that end a window (from a registered start table), and clock gates in place of the hold and enable muxes. The same unplaced run then gave +0.003 ns. The margin is close to zero, and the flow with placement and a clock tree has not been run yet.
