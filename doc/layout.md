# Drawn VCO core

wl_vco is drawn by layout/wl_vco.py with klayout.db, in polygons on the kit's GDS layers. It draws the four device kinds of the core (nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po) from their layers, places them in loops and joins them with straight stripes. `make layout` writes build/gds/wl_vco.gds and renders doc/wl_vco.png.

![wl_vco](wl_vco.png)

The picture above is made by `make layout` (layout/wl_vco.py --png).

## Floorplan

The tank is drawn about a horizontal axis and turned by 90 degrees in wl_vco, so that its axis runs up from the middle of the core's pair. Everything on tankp lies to the left of the axis and its mirror image on tankn to the right. The core sits below the tank.

| Cell | Size | Contents |
|---|---|---|
| wl_vco | 268 x 528 um | wl_core, wl_tank turned by 90 degrees, the substrate link and the vdd spine |
| wl_core | 57.3 x 23.1 um (1324 um^2) | tail and reference, enable switch, cross-coupled pair, bias filter |
| wl_tank | 502 x 268 um | wl_bank, two wl_fixed_half, varactors, drivers, bias ladder |
| wl_bank | 276 x 268 um | 31 bank units and two dummy units |
| wl_fixed_half | 30.9 x 30.7 um | one side's accumulation capacitors, placed twice, the second mirrored |

From the core upward the tank holds:

- the fixed accumulation capacitors, five rows of 35 fingers a side, every finger contacted at both ends and the rows sharing their gate bars;
- the bank, one column per unit, with the unit's tankp MIM on one side of the axis, its tankn MIM mirrored on the other, the switch on the axis and the two 115 um bias resistors running outward;
- the bank drivers and the bias ladder;
- the fine and modulation varactors with their coupling capacitors, mirrored, and the decoupling capacitors of vmodp, vmodn and vfine.

Each tank node has a 2 um met4 rail that joins the fixed capacitors, the bank's plates and the coupling capacitors. The core's tankp and tankn leave the pair on met3, 12 um either side of its middle, and land on the first gate strip of the fixed capacitors.

## Devices

| Device | Drawn as |
|---|---|
| tail and reference | one row of 8 um fingers at 0.5 um, 18 tail fingers and the reference in the left island, 17 tail fingers in the right one |
| cross-coupled pair | 20 fingers of 4 um in pairs that share a drain, in the order ABBAABBAAB, with a dummy finger at each end tied to tail |
| enable switch | 6 fingers of 10 um |
| bank unit | two MIMs of 5.88 um, the switch as 2 fingers of 5 um, two straight res_high_po of 115 um |
| dummy bank unit | both MIMs with both plates on vss, at each end of the array |
| accumulation capacitors and varactors | fingers of 5 um (4.5 um for the modulation pair), gates contacted at both ends |

The schematic's tail, reference and enable switch were changed to these fingers (doc/notes/wide-fingers.md). The bits are placed symmetrically about the middle column, the LSB at the middle and the MSB at both ends.

The DRC and LVS failures met while drawing are kept in doc/notes/drawn-core-checks.md.

## Checks

Each cell was matched on its own with a scratch configuration under build/ (kind analog, the three corners of wl_vco.limits.toml, the cell's own schematic). All pass KLayout's kit deck, Magic's full rules and the Magic and netgen match:

    signoff run build/check/devices.toml --only drc,lvs    # dev_nfet, dev_pfet, dev_mim, dev_res
    signoff run build/check/core.toml --only drc,lvs       # wl_core against cells/core.spice
    signoff run build/check/tank.toml --only drc,lvs       # wl_tank against cells/tank.spice
    make lvs                                               # wl_vco through signoff/wl_vco.toml

The one-device cells come from `layout/wl_vco.py --devices`.

## Extracted core

The extracted wl_vco has 706 devices: 417 pfet_01v8 (350 of them in the accumulation capacitors), 141 nfet_01v8, 76 cap_mim_m3_1 and 72 res_high_po. Magic's wiring capacitance on each tank node is about 390 fF, far above the 60 fF a side that the plan budgets:

| Wiring from tankp to | Capacitance |
|---|---|
| vacc, inside the accumulation capacitors (gate to source and drain fringe) | 136 fF |
| vss | 42 fF |
| the bottom plates of the fine and modulation coupling capacitors | 62 fF |
| each bank unit's switch node, beside its MIM | 4.1 fF, 127 fF in all |
| tail, in the pair | 10 fF |

tankn carries 392 fF in the same parts. Each unit's switch node also has 2.6 fF to vss and 1.9 fF to the other switch node. The tank has not been trimmed again on these figures.

The vco bench runs the extracted core alone with wl_inductor, the first divider and the buffer as load, at code 31 and then code 0. Each run took about 6 minutes of one core, against the 2 minutes planned.

| Corner | Swing at code 31 | Swing at code 0 |
|---|---|---|
| tt | 0.471 V | 0.744 V |
| ss_cold | 0.432 V | 0.731 V |
| ff_hot | 0.498 V | 0.749 V |

These come from `signoff sim signoff/wl_vco.toml vco --corner C --samples 0`, one corner at a time. Note that the swing on the extracted core is about 0.03 V lower than on the schematic (startup bench at tt, 0.500 V), and that extraction is C only, so the poly gate resistance of the capacitor fingers and the resistance of the tank rails are not in these figures.
