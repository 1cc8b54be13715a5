# wrasse-lock

wrasse-lock is a 1.8 GHz LC VCO hard macro on SKY130 for the phase path of a polar transmitter. From enable it calibrates its 5-bit capacitor bank onto any carrier from 1.70 to 1.90 GHz within 30 MHz in under 2.5 us, from a 1.62 to 1.98 V supply over -40 to 85 C.

An NMOS cross-coupled pair drives a tank made of a lumped 3 nH differential inductor, fixed pfet accumulation capacitance, two pfet varactor pairs and a binary-weighted MIM bank. The modulation pair is wired in opposite orientation on the two tank halves, so a differential voltage on vmodp and vmodn moves both halves the same way and a common-mode move cancels. Its gain does not depend on the fine voltage, and scales with the cube of the carrier. Two CML dividers and a CML-to-CMOS converter clock the SystemVerilog calibration logic at a quarter of the carrier. It counts that clock over one 400 ns reference period and binary-searches the bank, MSB first. Every capacitor on the tank is biased by a level that does not move with the supply: the varactors from the common mode of vmodp and vmodn, the fixed capacitors 1.35 V below the tank's common mode, and the bank's off and on levels from their own divider.

```
             vdd (centre tap)
                  |
            wl_inductor  3 nH, Q 10
              |        |
  vmodp vmodn |        |  vfine
  ---------> +----------+ <---------
  ibias, en  |  wl_vco  |  (wl_core + wl_tank, drawn)
  ---------> +----------+ <--------- b[4:0] from wl_cal
              tankp  tankn
               |  |
     +---------+  +-------------------+
     |                                |
  wl_buffer --> outp, outn         wl_div2 --> wl_div2 --> wl_cml2cmos --> div4
  (driver input)                   (/2)        (/2)                          |
                                                                             |
  en, tankp, tankn --> wl_endelay --> enlogic --> wl_cal (SystemVerilog) <-- ref, target[7:0]
                                                   |
                                         code[4:0], done
```

## Results

The VCO core is drawn (doc/layout.md). Rows marked extracted simulate it from its layout, through Magic's extraction with the MIM overlap that Magic counts twice taken out (signoff/pending, row mim_overlap_extraction); the rest of the macro is the schematic with estimated wire loads between blocks. Everything runs in ngspice 45 on the sky130A models. The columns tt, ss_cold and ff_hot are the corners of `signoff/wrasse_lock.toml` (1.80 V 27 C; ss, 1.62 V, -40 C, R and C high; ff, 1.98 V, 85 C, R and C low). Unless a row says otherwise, the figures come from `.ci/run` in a clean clone of commit 6bc75bf with an empty HOME.

![wl_vco](doc/wl_vco.png)

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| carrier error at 1.70 / 1.80 / 1.90 GHz | within 30 MHz | extracted core | +4.0 / -4.2 / +3.2 MHz (codes 20, 12, 4) | 1.80 GHz: -0.1 MHz (code 9) | 1.80 GHz: -1.9 MHz (code 15) |
| settling time, worst reference phase | at most 2.5 us | extracted core | 2.443 / 2.442 / 2.441 us | 2.440 us | 2.440 us |
| power after calibration, 1.70 / 1.80 / 1.90 GHz | at most 25 mW at tt | extracted core | 18.4 / 18.4 / 18.4 mW | 15.3 mW, not judged | 21.7 mW, not judged |
| code 0 (range top) | at least 1.94 GHz | extracted core | 1.9643 GHz | 1.9455 GHz | 1.9806 GHz |
| code 31 (range bottom) | at most 1.66 GHz | extracted core | 1.6007 GHz | 1.5481 GHz | 1.6523 GHz |
| code 0 at ss, -40 C, 1.98 V / code 31 at ff, 85 C, 1.62 V (project rows range_top_hv, range_bottom_lv) | at least 1.94 / at most 1.66 GHz | extracted core | | 1.9463 (results/crossed) GHz | 1.6529 (results/crossed) GHz |
| largest step between codes | at most 20 MHz | extracted core | 15.89 MHz | 18.02 MHz | 13.89 MHz |
| smallest fall between codes | above 0 | extracted core | 8.49 MHz | 8.92 MHz | 7.99 MHz |
| swing, lowest over the codes | at least 0.4 V peak | extracted core | 0.626 V | 0.557 V | 0.678 V |
| swing at ss, 85 C, 1.62 V, codes 0 and 31 (project row swing_slow_hot) | at least 0.4 V peak | extracted core | | 0.479 (results/crossed) V | |
| swing of wl_vco alone with Magic's own extraction (wl_vco configuration) | at least 0.4 V peak | extracted core | 0.608 V | 0.541 V | 0.657 V |
| device voltage on the tank swing (project row) | at most 1.98 V | extracted core | 1.831 V | 1.787 V | 1.913 V (LSB switch, code 1) |
| carrier 100 ns after every bank bit changes, against 370 ns after (project row code_settle) | at most 1 MHz | extracted core | not read before this landing | 0.77 MHz (`signoff sim`, same design) | not read before this landing |
| modulation gain at 1.70 / 1.80 / 1.90 GHz, sweep from 150 ns | 3 to 8 MHz/V | extracted core | 4.15 / 4.95 / 5.86 MHz/V | 6.06 / 6.71 / 7.32 MHz/V | 2.67 / 3.03 / 3.69 MHz/V (missed at 1.70 GHz) |
| modulation nonlinearity, drift taken out, sweep from 150 ns | at most 5% | extracted core | 3.99 / 4.65 / 1.77% | 1.88 / 1.93 / 1.55% | 5.81 / 4.57 / 2.98% (missed at 1.70 GHz) |
| divide ratio, code 31 and code 0 (worse one) | 3.96 to 4.04 | extracted core | 3.99997 | 4.00025 | 4.00008 |
| divide ratio, 20 mismatch samples at 1.62 V, -40 and 85 C | 3.96 to 4.04 | extracted core, schematic mismatch of the rest | | 3.9999 to 4.0003 over the first 15 runs at -40 C; the rest not read before this landing | |
| logic held until the tank has 90% of its swing, first and second enable (project rows) | margin at least 0 ns | extracted core | 6.8 ns | 8.4 ns | 5.9 ns |
| phase noise at 400 kHz, estimate from .noise (stretch) | at most -107 dBc/Hz | extracted core | not read before this landing | not read before this landing | not read before this landing |
| model against transistors | 1 code, 8 MHz | | not built yet | | |
| logic bench, reset test, flow timing | 0 failures, slack at least 0 | | not built yet | | |

The drawn core is 269 by 454 um (122,106 um^2, `signoff run signoff/wl_vco.toml`, figure wl_vco.area_um2). It passes KLayout's kit deck, Magic's full rules and the LVS match, and its two planted faults (a bank unit left off the tank's plate joints, and the tail's gate run onto vss) are caught by lvs and by vco_swing. The extracted core has 759 devices, which `make pex` folds into 235 lines for the macro's benches. After the MIM overlap is taken out, each tank node carries about 121 fF of wiring, against the 60 fF a side of the plan (doc/notes/tank-wiring.md).

Every capacitor on the tank is now biased from a level that does not follow vdd (doc/notes/tank-bias.md). Code 0 at ss and -40 C moves by 0.8 MHz between 1.62 V (codes in CI, 1.9455 GHz) and 1.98 V (results/crossed, 1.9463 GHz), and code 31 at ff and 85 C by 0.6 MHz between 1.98 V (1.6523 GHz) and 1.62 V (1.6529 GHz), against the 4 MHz the plan allows. `make supply-pushing` records the same at all three locked corners but was not run for this landing. The range is now set by temperature: code 0 is lowest at ss and -40 C, code 31 highest at ff and 85 C. Each block's shortest bench was run once at the crossed points ss at -40 C and 1.98 V, ss at 85 C and 1.62 V, ff at 85 C and 1.62 V, ff at -40 C and 1.62 V, and with the kit's passives against the transistors (ss with res and cap low, ff with res and cap high, at both temperatures) by `make crossed`, recorded in results/crossed with their table in results/crossed/figures.md. Every range row held at every crossed point that was run (code 0 lowest at 1.9463 GHz at ss, -40 C, 1.98 V; code 31 highest at 1.6529 GHz at ff, 85 C, 1.62 V; swing lowest at 0.479 V at ss, 85 C, 1.62 V), the divide ratio stayed within 3.9994 to 4.0001 and the reset hold kept 5.0 to 8.3 ns of margin. codestep was not run at the crossed points, and reenable only at two of them (results/crossed/README.md).

`make wiring-spread`, which runs the range ends with the tank wiring scaled by 0.85 and 1.30 (the spread between Magic's low and high styles, which CI does not see), was started at the lowest priority beside the CI run, and its runs at 0.85 timed out after 30 minutes (results/wiring-spread, kept as failed runs); the run at 1.30 was stopped. The spread is therefore not shown yet (signoff/pending, row wiring_spread). At 121 fF a side, 30% more tank wiring lowers code 0 by about 8 MHz, more than the 5.5 MHz margin of range_top at ss_cold.

The halved time step was run on the schematic core of commit 01de458, before the core was drawn (results/timestep-cal and results/timestep-cal-6ps): with 3 ps the search at tt and 1.80 GHz ended on code 12 at 1.7976 GHz, and with 6 ps on code 12 at 1.7974 GHz, a move of 0.21 MHz. The codes run with the halved step (results/timestep-codes, at most 0.61 MHz on any code) is from the first landing's tank and was not repeated. The cal deck merges breakpoints closer than 0.1 fs, which is what stopped the 3 ps run at 2.025 us before (doc/notes/timestep-cal-abort.md).

The modulation gain misses its window, and stands in `signoff/pending` with its three recorded attempts, together with the parts not built yet (the model, the logic bench and flow, two planted faults and the datasheet) and the project's own open finds. The kmod figures at tt above come from the CI run of commit 6bc75bf, whose sweep started 150 ns after en while the varactors' bias vcm was still settling (about 280 ns), so repeat_khz was -177 to -464 kHz and the nonlinearity missed its 5% at ff_hot and 1.70 GHz (5.81%), a row met before; the sweep now starts at 450 ns, where about a third of that drift is left, which that run did not test (signoff/pending, row vcm_settling). `.ci/run` in a clean clone of commit 6bc75bf with an empty HOME had passed its tests and signed off the drawn core (SIGNOFF PASS for signoff/wl_vco.toml after about 13 minutes) and was 77 minutes into the macro's run when this was written, with cal, codes, the kmod runs at tt and the first startup runs done: it is over the 60 minutes that the plan allows, set by the five calibration runs (about 48 CPU minutes each on the extracted core) and the nine modulation runs. Figures marked 'not read' were still running then.

## Using it

The project needs the `signoff` command installed on this machine, which is its sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`. It also needs ngspice 45, Verilator, Icarus Verilog, the sky130A PDK under PDK_ROOT, Python 3 with numpy and pytest, a Python with the klayout module (PYTHON_EXE) for the layout, and GNU make.

| Command | What it does |
|---|---|
| `make sim` | the whole macro with wl_cal in the loop at CORNER (tt) and TARGET (1.80e9); prints the final code and the carrier |
| `make test` | the project's own tests (pytest), the drawn core and its extraction (`make pex`), then `signoff run` of signoff/wl_vco.toml and of signoff/wrasse_lock.toml; `.ci/run` calls it |
| `make corners` | cal at 1.80 GHz and startup at every corner, recorded in results/ |
| `make mc SEEDS=20 CORNER=ss VDD=1.62` | the mismatch start-up runs, recorded in results/ |
| `make sweep-codes` | all 32 codes at every corner, recorded in results/sweep-codes |
| `make timestep` | codes and cal at tt with the time step halved, recorded in results/ |
| `make layout` | draws wl_vco into build/gds/wl_vco.gds and renders doc/wl_vco.png |
| `make lvs` | DRC (KLayout's kit deck and Magic's full rules) and LVS of the drawn core, `signoff run signoff/wl_vco.toml --only drc,lvs` |
| `make pex` | the extracted netlist of the drawn core (`signoff extract`), less the MIM overlap that Magic counts twice, with parallel fingers folded: build/extracted/wl_vco_folded.spice, which the macro's benches simulate |
| `make crossed` | each block's shortest bench at the crossed points of supply, temperature and the kit's passives, recorded in results/crossed |
| `make wiring-spread` | the range ends with the tank wiring scaled by 0.85 and 1.30, recorded in results/wiring-spread |
| `make supply-pushing` | codes 0 and 31 at 1.62 and 1.98 V at each locked corner, recorded in results/supply-pushing |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: core, tank, vco, div2, cml2cmos, buffer, inductor, endelay, and the analog top wrasse_lock |
| rtl/ | wl_cal.sv and the d_cosim wrapper wl_cal_cosim.v |
| benches/ | ngspice decks (cal, codes, range, codestep, startup, reenable, noise, vco), the kmod command bench, and the measurement code |
| layout/ | wl_vco.py, the klayout.db script that draws the VCO core (doc/layout.md) |
| signoff/ | the configurations of the macro and of the drawn core, their locked limits and the list of open items, pending |
| tests/ | pytest tests of the measurement code and the scripts, the RTL testbench, and the planted faults (tests/faults) |
| doc/ | the design review table and notes on design failures |
| results/ | recorded sweeps, each with the command that made it |
| scripts/ | recording, the netlist steps of `make pex` (mim_overlap.py, fold_parallel.py), scale_wiring.py and the crossed-corner table |
