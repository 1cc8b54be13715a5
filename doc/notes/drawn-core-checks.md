# Check failures while drawing the core

Each of these stopped DRC or LVS of a drawn cell once, and the script now avoids it.

- **capm.11 beside a bank plate.** The bank's a and b risers first ran on met3 past the corner of their own MIM. Magic counts such met3 as unrelated to the capm, although it is on the plate's net, and wants 1.34 um. The risers now run on met2 and step up through a via2 inside a tab that leaves the plate square on. The same rule moved the vss tab of the vfine decoupling capacitor away from the capm edge.
- **met1 spacing at via stacks.** A 500 nm met1-to-met3 stack on a drain column of the 0.44 um pitch switch came within 60 nm of the next column. Only via1 lands on a column now, and wider stacks sit off the columns or on extended gate bars.
- **A source fed through the substrate.** The ground tap under the tail was joined to the labelled vss only through the substrate, and signoff refused the match although netgen accepted it. Every substrate tap is now joined to vss in metal.
- **A floating shared source.** The tail finger beside the reference shares its source column with the reference, and that column was first left without a wire, because its met1 cannot drop to the ground tap past the reference's gate bar. A met2 strap joins it to the next source column.
- **rpm.2.** The bias resistors of the two varactors stood 2 um apart, so their rpm boxes were 0.73 um apart, under the 0.84 um rule. They are now 2.5 um apart.
- **via3.1_b.** The core's met3 first landed on the tank rail with a via3 array that overlapped the array of the fixed capacitors' gate strip. It now ends on that strip's met3 and uses its via3.
- **Tap contacts outside met1.** Tap mcons filled the li strip, which reaches 85 nm past the outer licons, and so stood past the ends of a short tap's met1. They are now kept 60 nm inside the met1.
