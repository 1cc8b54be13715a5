# Converter output above the supply at ff_hot

At ff_hot (1.98 V, 85 C) the output inverter of wl_cml2cmos reaches 2.05 V on its node out for a moment on each falling output edge, through the gate-drain capacitance of the fast edge. Its drain-source voltage therefore passes 1.98 V briefly. Smaller inverters did not help, and 20 fF more load only brought it to 2.02 V. The benches then loaded it with a kit inverter and 2 fF.

## Against the routed logic's clock input

The benches now load the converter with the clock input of the routed wl_cal (benches/cal_clock.spice, from `make flow` and `make clock-load`): 10.7 fF of routed wire on the clock port and 4.2 fF for the input of the clock gate (sky130_fd_sc_hd__dlclkp_1, the first cell of the tree), from the kit's typical Liberty table. The startup bench at ff_hot then reads 2.038 V on div4, against 2.052 V with the kit inverter and 2 fF, steady from 40 to 122 ns.

A first version held the clock gate as the kit's transistor netlist, with its output net's 8.4 fF of wire and buffer input: 2.038 V too. It made every macro bench slower, by about a tenth in one startup run at tt (whole `signoff sim` runs of 80 s, against 71 s with the kit inverter and 63 s with the capacitances, three at once), and in a CI run the cal and codes runs took about a third longer before it was stopped at 40 minutes. The gate's input as a timing view holds it, a capacitance, is what the converter sees; the tree behind the gate loads it only through the gate.

## Cause

Sampled at 1 ps, the peak comes while the output stage's input dp rises from 0 to about 0.8 V: the pfet is still on and holds out at vdd through its channel, and the gate-drain capacitance of both devices pushes about Cgd dV/dt through it, so out rises by about Ron Cgd dV/dt. Ron falls and Cgd grows with the width, so their product, and the overshoot, does not depend on the inverter's size; only a slower input edge lowers it. On a deck of the two dividers and the converter alone, driven by an ideal 0.34 V tank swing at 1.96 GHz (2.042 V as drawn):

| change | peak of out |
|---|---|
| predriver at half width (slower dp edge) | 2.031 V |
| output inverter at half width | 2.036 V |
| 3 kohm between dp and the output gates | 2.035 V |

None of them gets under 1.98 V, and none can: while the output sits at vdd = 1.98 V, any kick lifts it above. The kit's own clock gate behind it, in transistors on that deck, does the same: its output reaches 2.032 V and dips to -0.041 V under these edges (results/converter-overshoot). This is the ordinary coupling of every CMOS stage with a fast input, which the device-voltage row of the tank (max_device_v) does not judge.

The miss stays listed in signoff/pending (cml2cmos_overshoot) with the figure against the routed load. The converter is unchanged.

## A shorter clock wire

The flow's floorplan later grew from 105 to 115 um to shorten its detailed routing (doc/notes/ci-time.md, fifth round). The clock port then sits nearer the clock gate, and its wire fell from 10.7 to 3.3 fF. With the lighter load the startup bench at ff_hot reads 2.046 V on div4, against 2.038 V (results/converter-overshoot). This is the same coupling as above, and the row keeps the new figure.
