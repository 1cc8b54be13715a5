# Check failures while drawing the core

Each of these stopped DRC or LVS of a drawn cell once, and the script now avoids it.

- **capm.11 beside a bank plate.** The bank's a and b risers first ran on met3 past the corner of their own MIM. Magic counts such met3 as unrelated to the capm, although it is on the plate's net, and wants 1.34 um. The risers now run on met2 and step up through a via2 inside a tab that leaves the plate square on. The same rule moved the vss tab of the vfine decoupling capacitor away from the capm edge.
- **met1 spacing at via stacks.** A 500 nm met1-to-met3 stack on a drain column of the 0.44 um pitch switch came within 60 nm of the next column. Only via1 lands on a column now, and wider stacks sit off the columns or on extended gate bars.
- **A source fed through the substrate.** The ground tap under the tail was joined to the labelled vss only through the substrate, and signoff refused the match although netgen accepted it. Every substrate tap is now joined to vss in metal.
- **A floating shared source.** The tail finger beside the reference shares its source column with the reference, and that column was first left without a wire, because its met1 cannot drop to the ground tap past the reference's gate bar. A met2 strap joins it to the next source column.
- **rpm.2.** The bias resistors of the two varactors stood 2 um apart, so their rpm boxes were 0.73 um apart, under the 0.84 um rule. They are now 2.5 um apart.
- **via3.1_b.** The core's met3 first landed on the tank rail with a via3 array that overlapped the array of the fixed capacitors' gate strip. It now ends on that strip's met3 and uses its via3.
- **Tap contacts outside met1.** Tap mcons filled the li strip, which reaches 85 nm past the outer licons, and so stood past the ends of a short tap's met1. They are now kept 60 nm inside the met1.
- **LU.2 in the sink pair.** The 20 um fingers of xadn and xasink had their far ends more than 15 um from the only substrate tap, under the pair. A second tap now runs along the top of the pair.
- **A tank rail through the bias.** The tankp rail first stayed on met4 at 11 to 13 um from the axis all the way to the coupling capacitors, and crossed the bottom of the fixed-capacitor bias, where the vacc riser met it: LVS found vacc on tankp. The rail no longer passes there.
- **licon.9 with psdm.5a.** With the gate bars of the accumulation capacitors moved in to 150 nm from the diffusion, the bar's licons came 230 nm from the p+ diffusion, under the 235 nm rule. The gap is 160 nm.
- **vmodn on vfine.** The link from the vcm resistor down to the vmod decoupling capacitor first ran on met4 straight across the vfine decoupling capacitor's top plate on the tankn side. It now runs down outside both capacitors.
- **vmodn on modwn.** On the tankn side the modulation varactor's well joins the coupling capacitor's bottom plate on met2; that strap first dropped past a gate strip's via pad and shorted the gate to the well. It now drops from the bus's far end, clear of the strips.
