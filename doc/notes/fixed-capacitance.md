# Fixed tank capacitance

About three quarters of the tank's capacitance at code 0 is fixed. The range and step rows leave room for only about 1% of movement in it over the corners, while the bank's MIM moves by about 15%. The kit's own capacitors move too much for this, so the fixed part is made of pfet_01v8 accumulation capacitors, gate on the tank and source, drain and well at vacc = vdd/4.

The capspread bench (`signoff sim signoff/wrasse_lock.toml capspread --corner C`) gives, at 1.8 GHz:

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| MIM 20 x 20 um | 812 fF | 914 fF (+12.6%) | 716 fF (-11.8%) |
| VPP 11.5 x 11.7 um | 78.2 fF | 96.2 fF (+23%) | 60.6 fF (-22%) |
| nfet inversion, 200 um x 0.5 um | 848.9 fF | 849.2 fF | 849.5 fF |
| pfet accumulation, 200 um x 0.5 um | 860.5 fF | 866.2 fF (+0.7%) | 854.0 fF (-0.8%) |

The nfet in inversion is steadier still, but with its channel at ground its gate would see vdd plus the peak swing, 2.43 V at ff_hot. The accumulation capacitor's well at vdd/4 keeps its oxide at 1.94 V or less at ff_hot and its gate at least 0.77 V into accumulation at ss_cold.
