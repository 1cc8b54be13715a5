# Wiring on the tank nodes

The drawn core, brought up to the current schematics, had about 396 fF of wiring on each tank node in the extracted netlist, against the 60 fF a side that the plan budgets. We took it apart on test structures extracted by Magic in its nominal style, flattened as signoff does, and redrew the tank around what we found.

## Where it came from

| Part, one side | Wiring | Cause |
|---|---|---|
| accumulation capacitors to vacc | 136 fF | li and met1 of full-length source and drain contacts beside every gate, and poly bars over the well |
| bank units to their switch nodes | 132 fF | 3.27 fF a unit inside the MIM (below), the rest from the tank strip and rail passing over the tabs and bias resistor heads |
| fine and modulation coupling capacitors | 62 fF | almost all inside the MIMs (below) |
| vss | 36 fF | 370 um of 2 um met4 rail over the substrate |
| ibias and vdd spines | 7 fF | met4 lines running 4 to 6 um beside the met4 rail |
| pair's tail, tankn | 14 fF | the cross-coupled pair |

Magic's nominal style keeps capm on a plane of its own, so it does not see capm between the plates and counts the met4 top plate over the met3 bottom plate at 84 aF/um^2, beside the device: 3.27 fF on a 6.03 um unit, 19.5 fF on the 15 um and 41.5 fF on the 22 um coupling capacitor, 162 fF a side. In silicon capm shields met4 from met3, so this part is counted twice, once in the device model and once as wiring, and it moves with the extraction style like any wiring. It cannot be drawn away without thinning the top plates, and the kit's model takes them as full (its via3 resistance falls with the area). A trim made on the extracted core absorbs these 162 fF, which no chip has.

A met5 line over a plate of its own net is not free in this extraction either. Its edges still see the substrate: 100 um of 1.6 um met5 over a 5.6 um met4 plate adds 6.7 fF to the plate's own 12.5 fF, close to the 8.9 fF of the same line alone.

## What we changed

- Sources and drains of the accumulation capacitors carry no current in accumulation, so each has one contact stub of 300 nm at the middle of the finger and a 320 nm met2 bus across the row. The gate bars sit 160 nm from the diffusion. This took the block from 131 fF to about 50 fF to vacc; what is left is mostly poly over the well.
- The bank's top plates are joined by 1.5 um met4 joints along their inner edges, and each unit's met3 tab covers only the riser's via. A met5 rail over the plates cost more.
- The varactors, their coupling capacitors and bias resistors moved into a band between the fixed capacitors and the bank, so the tank runs from the core through the fixed capacitors and coupling capacitors into the bank without the 115 um link past the drivers and the bias, which cost 12.6 fF a side.
- The rail between those blocks is 1.6 um met5, and the ibias and vdd spines run 34 and 35.5 um from the axis, outside the fixed capacitors and beyond the 8 um fringe halo of the rail.

The tank nodes now carry about 283 fF each, of which 169 fF is the MIM overlap above (with the bank units at 6.24 um) and about 113 fF is wiring (doc/layout.md).
