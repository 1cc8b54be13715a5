# wrasse-lock datasheet

wrasse-lock is a 1.8 GHz LC VCO hard macro on SKY130 for the phase path of a polar transmitter. When en rises it calibrates its 5-bit capacitor bank against a 2.5 MHz reference, so that the carrier lands within 30 MHz of a target between 1.70 and 1.90 GHz in under 2.5 us. A differential modulation input then moves the carrier by 3 to 8 MHz/V, and a fine input, held at 0.9 V during the search, is left for a later fine-tuning loop.

Every figure below names its source: extracted (the drawn VCO core from its layout, with the rest of the macro as schematic with estimated wire loads between blocks), schematic, or model (the real-number model wl_vco_model fitted at the same corner). Unless a line says otherwise it comes from the CI run named in the README's results section.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the VCO, dividers and logic |
| en | in | CMOS | high runs the macro; low powers the VCO down and resets the logic |
| ref | in | CMOS, 2.5 MHz | calibration reference, any phase against en |
| target[7:0] | in | CMOS, static | carrier in units of 10 MHz (170 to 190) |
| ibias | in | 100 uA into the pin | bias reference current |
| vfine | in | 0 to 1.8 V, 0.9 V during calibration | fine tuning, about 40 MHz/V at 0.9 V |
| vmodp, vmodn | in | 0.9 V common mode, -70 to 70 mV differential | modulation |
| outp, outn | out | CML | carrier into the driver |
| code[4:0] | out | CMOS | calibrated bank code; code 0 is the highest frequency |
| done | out | CMOS | calibration finished, logic clock stopped |

Each input should come through a source impedance like the benches' (ref and en from a kit inverter through 1 kohm, vmodp and vmodn through 1 kohm each, vfine through 10 kohm). outp and outn are loaded in every bench by the gates of two 20/0.15 um nfet_01v8 with 50 fF of wiring each.

## Operating range

| Quantity | Range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process | the kit's ss, tt and ff, with its resistor and capacitor corners |
| target | 1.70 to 1.90 GHz (target 170 to 190) |

The signoff corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V, 85 C, R and C low). The crossed points (each process at both supplies and both temperatures, and the passives against the transistors) were run once on each block's shortest bench (results/crossed/figures.md).

## Calibration sequence

1. en rises. The VCO starts from noise in about 18 to 30 ns, and wl_endelay holds the logic's own enable low until the tank's amplitude detector trips and a short ramp from ibias has run (about 25 ns at tt). The logic's clock, the carrier divided by 4, already runs during the hold.
2. Two div4 cycles after its reset releases, the logic arms. A reference that is already high then is not taken as an edge.
3. Each rising edge of ref closes one window and opens the next. In a window the logic counts div4 cycles in an LFSR, and at its end it keeps the trial bit when the count reached the target (carrier at or above the target), MSB first, starting from code 10000.
4. After the fifth window done rises, the code is held and the logic's clock is gated off.
5. If en falls, the VCO stops, the logic resets at once, and the whole sequence runs again from the next rise of en.

The time from en to a settled code is at most the arming time plus one reference period (the worst phase of ref) plus five windows and the decision latency:

| Quantity | Figure | Source |
|---|---|---|
| arming after en | 27 to 29 ns | schematic logic, extracted core, cal |
| settle time, worst reference phase | 2.436 to 2.442 us at 1.70, 1.80 and 1.90 GHz | extracted, cal |
| settle time over 16 reference phases and every target | at most 2.44 us | model with the RTL, logic bench |

FIGURES
