# Offset riser too close to the bias loop's capacitors

## Failure

The first drawing of the modulation pair's offset bias took modbn from the last column of the sink island up to its met2 line on met3, and modbp from the last mirror column the same way. Both risers ended at 48.8 and 48.0 um in wl_acc_bias, under the bottom plates of xacomp and xcacc, which start at 49.8 um. `make lvs` passed LVS and failed DRC: KLayout's capm.2b_a (1.2 um from a MIM's bottom plate to other met3) and Magic's capm.11 (1.34 um from capm to unrelated met3), both at the end of the modbn riser.

## Fix

The modbp riser now stops at 46.9 um on met3 and goes on to its line on met2. The modbn riser stops at 45.5 um and goes on on met1, because the vcm and modbp lines run on met2 above it. The risers end at least 2.8 um from the plates, and DRC and LVS pass (commit 8a17bbc).
