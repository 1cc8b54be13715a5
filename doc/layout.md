# Drawn VCO core

wl_vco is drawn by layout/wl_vco.py with klayout.db, in polygons on the kit's GDS layers. It draws the four device kinds of the core (nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po) from their layers, places them in loops and joins them with straight stripes. `make layout` writes build/gds/wl_vco.gds and renders doc/wl_vco.png.

![wl_vco](wl_vco.png)

The picture above is made by `make layout` (layout/wl_vco.py --png).

## Floorplan

The tank is drawn about a horizontal axis and turned by 90 degrees in wl_vco, so that its axis runs up from the middle of the core's pair. Everything on tankp lies to the left of the axis and its mirror image on tankn to the right. The core sits below the tank. From the core upward the tank holds:

- the fixed accumulation capacitors, five rows of 35 fingers a side;
- the varactor band, with each side's fine and modulation coupling capacitors on the tank rail, the two varactors and their bias resistors outward of them, the vmod decoupling capacitor further out, and the vfine decoupling capacitor on the tankn side;
- the bank, one column per unit, with the unit's tankp MIM on one side of the axis, its tankn MIM mirrored on the other, the switch on the axis and the two 115 um bias resistors running outward;
- beyond the bank, the drivers and the bank-level divider with its two capacitors on the tankn side, and the fixed-capacitor bias (cell wl_acc_bias) on the tankp side.

| Cell | Size | Contents |
|---|---|---|
| wl_vco | 269 x 454 um (122,106 um^2) | wl_core, wl_tank turned by 90 degrees, the substrate link, the ibias riser and the vdd spines |
| wl_core | 76.7 x 23.1 um | tail and reference, enable switch, cross-coupled pair, bias filter, and the starts of the ibias and vdd spines |
| wl_tank | 428 x 269 um | two wl_fixed_half, the varactor band, wl_bank, drivers, bank levels, wl_acc_bias |
| wl_bank | 283 x 269 um | 31 bank units and two dummy units |
| wl_fixed_half | 30.9 x 26.7 um | one side's accumulation capacitors, placed twice, the second mirrored |
| wl_acc_bias | 68.3 x 113 um | the vacc loop, rdrop and rx, the modulation pair's offset copies and resistors, xacomp, xcacc and xccm |

## Tank nodes

The core's tankp and tankn leave the pair on met3, 12 um either side of its middle, and land on the first gate strip of the fixed capacitors. From there a 1.6 um met5 rail runs to the fine coupling capacitor, a met4 joint joins it to the modulation coupling capacitor, and met5 runs again over the first dummy to the bank's first unit. Along the bank, each unit's top plate joins the next with a 1.5 um met4 joint on its inner edge. Each unit's met3 tab covers only the via from its riser, so the joints pass over no switch node but the riser itself. Why the tank is drawn this way is in doc/notes/tank-wiring.md.

The ibias spine (34 um from the axis) and the two vdd spines (35.5 um) run on met4 outside the fixed capacitors and beyond the 8 um fringe halo of the rail. The varactors' bias line (x, the bias loop's copy of vcm) crosses the axis on met3 in the channel between the fixed capacitors and the band, next to vfine, and reaches the bias on a met2 line along the bank at 51 um from the axis. vcm, from the two 100 kohm resistors at the band's far edge, joins across the axis on met2 beside the first dummy, where no met3 fits between the band's and the bank's capacitors, and reaches the bias on its own met2 line 1 um nearer the axis. The modulation pair's offset biases leave the bias on two met2 lines at 58 and 58.8 um from the axis: modbp runs to the tankp band's modulation resistor, and modbn past it to a met3 crossing of the axis at 1.1 um from it, 1.35 um clear of the fine coupling capacitors, and on to the tankn band's resistor. Each band has the same met2 line at 58 um, so the two resistors and varactors stay mirror images.

## Devices

| Device | Drawn as |
|---|---|
| tail and reference | one row of 8 um fingers at 0.5 um, 22 tail fingers and the reference in the left island, 22 tail fingers in the right one |
| cross-coupled pair | 20 fingers of 4 um in pairs that share a drain, in the order ABBAABBAAB, with a dummy finger at each end tied to tail |
| enable switch | 6 fingers of 10 um |
| accumulation capacitors | fingers of 4.545 um, gates contacted at both ends with the bars 160 nm from the diffusion, each source and drain contacted by one 300 nm stub at the middle of the finger |
| varactors | fingers of 5 um, 20 a side for the fine pair, and 5 of 4.5 um a side for the modulation pair, gates contacted at both ends, sources and drains along their full width |
| bank unit | two MIMs of 6.24 um at a pitch of 8.41 um, the switch as 2 fingers of 5 um, two straight res_high_po of 115 um |
| dummy bank unit | both MIMs with both plates on vss, the top plate only along the outer edge, at each end of the array |
| off drivers xds*p | pfet_01v8_lvt of l = 0.35 um: 7, 4, 2 and 1 fingers of 8 um for bits 4 to 1 and one of 4 um for bit 0, in one well on voff, apart from the drivers' vdd well, under one lvtn band |
| xadn, xasink and xoffn | 4, 4 and 2 fingers of 20 um at 4 um, one island on shared sources, xadn and xasink interleaved and xoffn at the end |
| xasrc, xacopy and xoffp | 4, 4 and 2 fingers of 10 um at 2 um for the schematic's 8, 8 and 4 of 5 um, one island, xasrc and xacopy interleaved and xoffp at the end |
| rdrop, rx and the offsets | seven straight res_high_po of 17 um side by side, rd1 to rd3, rx1 and rx2, then roffp and roffn |
| xrlv3 | res_high_po of 5.73 um with ten slot contacts at each end |

The bits are placed symmetrically about the middle column, the LSB at the middle and the MSB at both ends. The sizes that may still be trimmed are one constant each near the top of their section of the script:

| Constant | Sets |
|---|---|
| FIXED_W | width of the accumulation capacitors' fingers (xcfp, xcfn) |
| UNIT_MIM | side of the bank units' MIMs (xcp, xcn) |
| LEVEL_DIVIDER | width and length of xrlv1, xrlv2 and xrlv3 |
| OFF_DRIVERS | finger width and count of xds4p to xds0p |
| TAIL_FINGERS | fingers of the tail (xmtail's m), split evenly about the reference |
| UNIT_PITCH | pitch of the bank's columns, which must leave 1.34 um from a unit's tab to the next capm |

The DRC and LVS failures met while drawing are kept in doc/notes/drawn-core-checks.md.

## Checks

`make layout lvs pex` draws the core and runs KLayout's kit deck, Magic's full rules, the Magic and netgen match against cells/vco.spice, and the extraction, through signoff/wl_vco.toml. Each cell can still be matched on its own with a scratch configuration under build/ (kind analog, the cell's own schematic), and the one-device check cells come from `layout/wl_vco.py --devices`.

Two planted faults in signoff/wl_vco.toml show that the checks see a broken core. `signoff run signoff/wl_vco.toml --only faults` applies each patch to a copy, builds it there (`make layout` for the layout fault, `make pex` for the tail fault, whose netlist the vco bench simulates) and expects the named check to fail:

| Fault | Patch | Caught by |
|---|---|---|
| layout_open_bank_unit | tests/faults/layout_open_bank_unit.patch, an off-by-one that leaves the last bank unit's top plates off the chain of met4 joints | lvs (each plate on a net of its own) |
| tail_gate_grounded | tests/faults/tail_gate_grounded.patch, the tail's bias node netlisted as vss in cells/core.spice and the gate strip run on to the vss strap to match, so LVS passes and the tail is held off | spec:vco_swing (no swing at any corner) |

## Extracted core

The extracted wl_vco has 762 devices (`make pex` on commit 8a17bbc): 424 pfet_01v8 (350 of them in the accumulation capacitors), 15 pfet_01v8_lvt (the bank's off drivers), 165 nfet_01v8, 79 cap_mim_m3_1 and 79 res_high_po. Each tank node carries 121.2 fF of wiring once the MIM overlap is taken out, as before the offset bias. `python3 scripts/wiring.py NETLIST tankp tankn` lists the wiring capacitance of the tank nodes by the net at the other end. Before and after the tank was redrawn (the first drawing brought up to the schematics of that time, with units of 6.03 um and fingers of 4.98 um, then this one):

| Wiring from tankp to | Before | After |
|---|---|---|
| bank units' switch nodes (31) | 131.7 fF | 118.2 fF |
| vacc | 136.2 fF | 57.2 fF |
| finegp | 42.3 fF | 42.5 fF |
| vss | 35.5 fF | 28.6 fF |
| modgp | 20.1 fF | 19.9 fF |
| tail | 10.0 fF | 10.0 fF |
| ibias and vdd | 9.1 fF | 0.3 fF |
| tankn | 4.0 fF | 3.7 fF |
| vcm and other nets | 6.7 fF | 1.9 fF |
| total | 395.6 fF | 282.3 fF |

tankn carries 396.1 fF before and 284.4 fF after, in the same parts except that it sees the bank's gate buses (2.4 fF) where tankp sees vss. Of the total after, 169.2 fF a side is Magic's count of each MIM's top plate over its own bottom plate (3.49 fF a unit, 41.5 and 19.5 fF on the coupling capacitors), which the device model already holds (162.3 fF before, with the smaller units). The rest, 113 fF a side, is wiring, down from 233 fF.

The vco bench on the extracted core, with Magic's extraction folded into 235 device lines by `make pex`, against the 0.4 V row:

| Corner | Swing at code 31 | Swing at code 0 |
|---|---|---|
| tt | 0.610 V | 1.017 V |
| ss_cold | 0.542 V | 0.981 V |
| ff_hot | 0.659 V | 1.041 V |

These come from `signoff run signoff/wl_vco.toml` in the clean-clone CI run of commit 3021e38. Under the planted fault tail_gate_grounded the swing is 1 to 2 uV at every corner. The same deck on the unfolded extraction (758 device lines) gave 0.609808 V at code 31 and tt, against 0.609803 V folded (results/ci-time/vco-folding.txt).
