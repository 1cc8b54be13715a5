# Converter output above the supply at ff_hot

At ff_hot (1.98 V, 85 C) the output inverter of wl_cml2cmos reaches 2.05 V on its node out for a moment on each rising edge, through the gate-drain capacitance of the fast edge. Its drain-source voltage therefore passes 1.98 V briefly. Smaller inverters did not help, and 20 fF more load only brought it to 2.02 V.

This is not fixed. The device-voltage figure of the codes bench covers the devices that see the tank swing, and the converter's digital stages are not in it. The miss is listed in signoff/pending.
