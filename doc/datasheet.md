# wrasse-lock datasheet

wrasse-lock is a 1.8 GHz LC VCO hard macro on SKY130 for the phase path of a polar transmitter. When en rises it calibrates its 5-bit capacitor bank against a 2.5 MHz reference, so that the carrier lands within 30 MHz of a target between 1.70 and 1.90 GHz in under 2.5 us. A differential modulation input then moves the carrier by 4.4 to 5.8 MHz/V at the signoff corners, and a fine input, held at 0.9 V during the search, is left for a later fine-tuning loop.

Every figure below names its source: extracted (the drawn VCO core from its layout, with the rest of the macro as schematic with estimated wire loads between blocks), schematic, or model (the real-number model wl_vco_model fitted at the same corner). Unless a line says otherwise it comes from `.ci/run` in a clean clone of commit 6dc6637, the run recorded in results/ci by `make record-ci`.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the VCO, dividers and logic |
| en | in | CMOS | high runs the macro; low powers the VCO down and resets the logic |
| ref | in | CMOS, 2.5 MHz | calibration reference, any phase against en |
| target[7:0] | in | CMOS, static | carrier in units of 10 MHz (170 to 190) |
| ibias | in | 100 uA into the pin | bias reference current |
| vfine | in | 0 to 1.8 V, 0.9 V during calibration | fine tuning, about 40 MHz/V at 0.9 V |
| vmodp, vmodn | in | 0.9 V common mode, -70 to 70 mV differential | modulation. The common mode must be held there, because it biases the varactors and fixed capacitors and the carrier follows it far more strongly than the differential input |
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

1. en rises, after vdd has settled. Every settle figure on this sheet assumes it, since each run starts with vdd settled and en low. With en tied high while vdd ramps, the code was seen to settle later than 2.5 us after the ramp at the slow corner, in a run that no bench here repeats. The VCO starts from noise in about 11 to 38 ns (startup bench, every corner and mismatch sample), and wl_endelay holds the logic's own enable low until the tank's amplitude detector trips and a short ramp from ibias has run (about 25 ns at tt). The logic's clock, the carrier divided by 4, already runs during the hold.
2. Two div4 cycles after its reset releases, the logic arms. A reference that is already high then is not taken as an edge.
3. Each rising edge of ref closes one window and opens the next. In a window the logic counts div4 cycles in an LFSR, and at its end it keeps the trial bit when the count reached the target (carrier at or above the target), MSB first, starting from code 10000.
4. After the fifth window done rises, the code is held and the logic's clock is gated off.
5. If en falls, the VCO stops, the logic resets at once, and the whole sequence runs again from the next rise of en.

The time from en to a settled code is at most the arming time plus one reference period (the worst phase of ref) plus five windows and the decision latency:

| Quantity | Figure | Source |
|---|---|---|
| arming after en | 26.8 to 30.8 ns | schematic logic, extracted core, cal |
| settle time, worst reference phase | 2.439 to 2.444 us at 1.70, 1.80 and 1.90 GHz and every corner | extracted, cal |
| settle time over 16 reference phases, every target and the one-count case | at most 2.5 us, checked in each case | model with the RTL, logic bench |

![calibration](plots/calibration.png)

The plot shows the cal run at tt onto 1.80 GHz (results/ci/cal-trace.csv): the carrier over 20 ns slices and the code, with done dashed. The first window opens at the reference rise at 425 ns, 420 ns after en, because ref was already high when the logic armed.

## Performance

| Quantity | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| carrier error after calibration | 1.70 / 1.80 / 1.90 GHz | within 30 MHz | -3.4 / -1.0 / -7.4 MHz | 1.80 GHz: +3.5 MHz | 1.80 GHz: -8.8 MHz | extracted, cal |
| settle time from en, worst reference phase | 1.70 / 1.80 / 1.90 GHz | at most 2.5 us | 2.444 / 2.443 / 2.444 us | 2.443 us | 2.439 us | extracted, cal |
| supply power after calibration, logic clock gated | 1.70 / 1.80 / 1.90 GHz | at most 25 mW at tt | 18.38 / 18.40 / 18.42 mW | | | extracted, cal |
| code 0 | vfine 0.9 V | at least 1.94 GHz | 1.9688 GHz | 1.9500 GHz (1.9504 GHz at 1.98 V) | 1.9853 GHz | extracted, codes and range |
| code 31 | vfine 0.9 V | at most 1.66 GHz | 1.6024 GHz | 1.5496 GHz | 1.6547 GHz (1.6551 GHz at 1.62 V) | extracted, codes and range |
| largest step between adjacent codes | | at most 20 MHz | 16.02 MHz | 18.17 MHz | 14.00 MHz | extracted, codes |
| smallest fall between adjacent codes | | above 0 | 8.50 MHz | 8.95 MHz | 7.99 MHz | extracted, codes |
| differential swing, peak, lowest code | | at least 0.4 V | 0.628 V | 0.557 V (0.480 V at 85 C) | 0.680 V | extracted, codes and range |
| carrier 100 ns after every bank bit changes, against 370 ns after | | at most 1 MHz | 0.14 MHz | 0.25 MHz | 0.05 MHz | extracted, codestep |
| divide ratio after start-up | code 31 and code 0 | 3.96 to 4.04 | 3.99995 | 4.00022 | 3.99994 | extracted, startup |
| divide ratio, 20 mismatch samples | ss, 1.62 V, -40 and 85 C | 3.96 to 4.04 | | 3.99992 to 4.00024 | | extracted core, schematic mismatch of the rest, startup |
| logic held until the tank has 90% of its swing | first / second enable | margin at least 0 | 6.9 / 6.6 ns | 8.4 / 8.4 ns | 5.9 / 5.9 ns | extracted, startup and reenable |
| largest device voltage on the tank swing | all codes | at most 1.98 V | 1.839 V | 1.796 V | 1.914 V | extracted, codes |
| phase noise at 400 kHz from 1.80 GHz | estimate from .noise, linear time-invariant | stretch: at most -107 dBc/Hz | -116.6 dBc/Hz | -117.1 dBc/Hz | -116.0 dBc/Hz | extracted, noise (an estimate) |

![codes](plots/codes.png)

## Modulation

The gain is measured by the kmod bench at the code that its own search finds for each target, from seven 100-cycle windows of vmod at 0, -35, 70, 0, -70, 35 and 0 mV. The order keeps a drift that is linear or quadratic in time out of the gain, and the drift between the 0 mV windows is taken out before the straight-line fit.

| Target | tt: code, gain, nonlinearity | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| 1.70 GHz | 20, 4.73 MHz/V, 1.11% | 16, 4.39 MHz/V, 1.87% | 25, 4.43 MHz/V, 1.31% | extracted, kmod |
| 1.80 GHz | 11, 5.34 MHz/V, 1.12% | 9, 5.00 MHz/V, 1.76% | 15, 4.75 MHz/V, 1.33% | extracted, kmod |
| 1.90 GHz | 4, 5.82 MHz/V, 1.24% | 2, 5.64 MHz/V, 1.71% | 6, 5.34 MHz/V, 1.16% | extracted, kmod |

The specification asks for 3 to 8 MHz/V and 5% of full scale. The pair rests on its accumulation edge at Vgw = +0.225 V, where the varactor's slope averaged over the swing hardly moves with the corner, so the gain spans only 1.33 over the nine points. At each process with the supply at 1.62 and 1.98 V and the temperature at -40 and 85 C the gain stays within 4.16 to 5.97 MHz/V and the nonlinearity within 1.87% (`make kmod-crossed`, results/kmod-crossed: 36 runs on commit 8a17bbc).

The 0 mV point repeats within +50 to +110 kHz at the end of the sweep, against the 5 kHz planned. The drift behind it is vacc, the wells of the fixed capacitors, settling after start-up with a time constant of 470 ns (results/kmod-drift), and the sweep order keeps it out of the gain. The model's line is straighter than the transistors' (0.04 to 0.14%, results/model-sweep), since it holds the modulation capacitance linear in vmod.

![modulation](plots/modulation.png)

## Model

The model, wl_vco_model, computes the carrier as 1/(2 pi sqrt(L C)) from a fixed capacitance, five bank bits, the fine pair against vfine and the modulation pair against vmod, divides it by 4 and runs the real wl_cal on it. The model bench fits it at each corner from held-code transistor runs (codes 0, 16 and 31, vfine at 1.0 V and vmod at +-70 mV), finds the transistors' code at 1.80 GHz with the logic's rule in short held-code runs, and runs the model's own search with the cal run's reference phase.

| Corner | transistors' code and carrier | model's code | model at the transistors' code | code error (within 1) | carrier error (within 8 MHz) | Source |
|---|---|---|---|---|---|---|
| tt | 11, 1.8122 GHz | 12 | 1.8123 GHz | +1 | +0.15 MHz | model and extracted, model bench |
| ss_cold | 9, 1.8042 GHz | 9 | 1.8037 GHz | 0 | -0.49 MHz | model and extracted, model bench |
| ff_hot | 15, 1.8023 GHz | 15 | 1.8039 GHz | 0 | +1.58 MHz | model and extracted, model bench |

At tt code 12 sits 0.30 MHz below the target (1.79970 GHz in the model bench's trial run), about a thirty-third of a count, so a window holds 179 or 180 cycles by phase: the transistors' rule clears the bit, and the model's search with the cal phase keeps it, as the cal run does. Over every target from 1.70 to 1.90 GHz the model's worst carrier error is 11.4 MHz at tt, 13.6 MHz at ss_cold and 6.9 MHz at ff_hot (`make model-sweep`, results/model-sweep, on the tree of commit 8a17bbc).

## Logic

| Check | Result | Source |
|---|---|---|
| self-checking bench around the model: every target, 16 reference phases, en dropped in each window, en raised with ref high, targets beyond code 0 and code 31, ref stuck low and high, the clock gate after done, and code 12 half a count below 1.80 GHz at four phases; on an ideal clock, windows of exactly target - 1, target and target + 1 cycles at 170, 180 and 190, and the gate forced open for 16 edges after done | 62 cases, 0 failures | model with the RTL, logic bench (Icarus) |
| reset test, en low from power-up and again after done | 0 unknown samples of 12,350 | RTL, logic bench (Icarus) |
| place and route on sky130hd at 550 MHz (1.8182 ns) with a 5% derate, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries | setup slack +0.077 ns (slow), hold slack +0.127 ns (fast), 0 route violations; 5,179 um^2 of cells in a 115 by 115 um block | routed wl_cal, flow bench (flow/README.md) |

The logic has one clock gate, the first cell of its tree, which stops it after done; its enable is a two-cycle path, because once the last decision is taken no register that reaches code or done changes on the edges that follow. The converter drives the routed block's clock input in every bench: 3.3 fF of routed wire on the clock port and 4.2 fF for the clock gate's input (benches/cal_clock.spice).

## Area

The drawn VCO core wl_vco is 269 by 454 um (122,106 um^2, figure wl_vco.area_um2 of `signoff run signoff/wl_vco.toml`). It passes KLayout's kit DRC deck, Magic's full rules and LVS. The inductor is a lumped model outside the drawn core, and the dividers, converter, buffer and reset hold are not drawn yet, so no macro outline is given. The logic is placed and routed apart, as a 115 by 115 um block (flow/README.md).

![wl_vco](wl_vco.png)

## Open rows

Every row of the specification is met in the run above. Open, outside them: the modulation sweep's 0 mV point repeats within +50 to +110 kHz against the 5 kHz planned, from vacc settling after start-up (Modulation, above); the converter's output reaches 2.046 V for a moment at ff_hot into the routed logic's clock input, through the gate-drain capacitance of its output inverter, which no sizing removes (the kit's clock gate behind it reaches 2.032 V under the same edges, doc/notes/converter-overshoot.md); and Magic's nominal extraction counts the MIM's metal4 over metal3 as wiring, which `make pex` takes out (signoff/pending).
