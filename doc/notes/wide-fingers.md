# Wide fingers and the tank's Q

Magic writes one netlist line for every drawn gate, so the drawn core would simulate as about 700 devices if every finger of the schematic were drawn as it stands. The large devices were to be drawn as a few wide fingers. That is right for the bias devices and wrong for the MOS capacitors on the tank.

A finger's poly gate is a distributed resistance in series with its channel capacitance. Contacted at both ends, a finger of width w and length L has about Rsh w / (12 L) in series with w L Cox, so

    Q = 12 / (w0 Rsh Cox w^2) = 2600 / w^2   (w in um)

with Rsh = 48 ohm/sq for the kit's poly, Cox = 8.6 fF/um^2 (capspread bench) and f = 1.8 GHz. It does not depend on L or on the number of fingers. Contacted at one end only, Q falls by four.

| Finger width | Q, both ends | Q, one end | Tank Q with the inductor's 10 |
|---|---|---|---|
| 5 um (schematic) | 104 | 26 | 9.2 |
| 8.75 um | 34 | 8.5 | 8.0 |
| 12.5 um | 17 | 4.2 | 6.7 |
| 25 um | 4.2 | 1.0 | 3.3 |

The accumulation capacitors hold about 84% of the tank's capacitance at code 0, and the tank's Q sets the swing. Extraction is C only and the kit's models carry no gate resistance, so no bench would see this loss. Note that even the 5 um fingers take about 8% off the swing, and only when each finger is contacted at both ends.

We therefore widen only the devices that carry DC: the tail and its reference (35 fingers and one of 8 um, down from 140 and 4 of 2 um) and the enable switch (6 fingers of 10 um, down from 12 of 5 um). The accumulation capacitors, both varactor pairs and the cross-coupled pair keep their fingers, and every capacitor finger on the tank is contacted at both ends. The pair's own gate capacitance is about 1% of the tank's, so its fingers are contacted at one end. The startup bench at tt gives the same carrier and swing as before the change (1.9554 and 1.6152 GHz, 0.4996 V, against 1.9550, 1.6149 GHz and 0.4993 V).

The extracted core then has 706 devices, 350 of them in the accumulation capacitors. Fewer lines there need another structure for the fixed capacitance, which is a change to the tank's design rather than to its layout.

Not simulated either: in accumulation the electrons under each gate come from the n-well, not from the p+ source and drain, so they reach the fingers laterally from the well taps at the edges of each block. That well resistance sits in series with most of the tank's capacitance, and neither the C-only extraction nor the kit's model carries it. The Q it costs has not been estimated yet.
