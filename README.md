# wrasse-lock

wrasse-lock is a 1.8 GHz LC VCO hard macro on SKY130 for the phase path of a polar transmitter. From enable it calibrates its 5-bit capacitor bank onto any carrier from 1.70 to 1.90 GHz within 30 MHz in under 2.5 us, from a 1.62 to 1.98 V supply over -40 to 85 C.

An NMOS cross-coupled pair drives a tank made of a lumped 3 nH differential inductor, fixed pfet accumulation capacitance, two pfet varactor pairs and a binary-weighted MIM bank. The modulation pair is wired in opposite orientation on the two tank halves, so a differential voltage on vmodp and vmodn moves both halves the same way and a common-mode move cancels. Its gain does not depend on the fine voltage, and scales with the cube of the carrier. Two CML dividers and a CML-to-CMOS converter clock the SystemVerilog calibration logic at a quarter of the carrier. It counts that clock over one 400 ns reference period and binary-searches the bank, MSB first. Every capacitor on the tank is biased by a level that does not move with the supply: the varactors from the common mode of vmodp and vmodn, copied onto a low-impedance node by the loop that also sets the fixed capacitors 1.35 V below the tank's common mode, and the bank's off and on levels from their own divider.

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

The VCO core is drawn (doc/layout.md). Rows marked extracted simulate it from its layout, through Magic's extraction with the MIM overlap that Magic counts twice taken out (signoff/pending, row mim_overlap_extraction); the rest of the macro is the schematic with estimated wire loads between blocks. signoff's tables call every macro row "on the schematic", since its layout key covers wl_vco only. Everything runs in ngspice 45 on the sky130A models. The columns tt, ss_cold and ff_hot are the corners of `signoff/wrasse_lock.toml` (1.80 V 27 C; ss, 1.62 V, -40 C, R and C high; ff, 1.98 V, 85 C, R and C low). Unless a row says otherwise, the figures come from `.ci/run` in a clean clone of commit 645da43 with an empty HOME, which ended SIGNOFF PASS for signoff/wl_vco.toml and SIGNOFF OPEN for signoff/wrasse_lock.toml (the one row left open is the modulation gain, listed in signoff/pending; both planted faults of the macro were caught). doc/datasheet.md gives the same figures for a designer who places the macro, with its plots.

![wl_vco](doc/wl_vco.png)

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| carrier error at 1.70 / 1.80 / 1.90 GHz | within 30 MHz | extracted core | -3.1 / -0.8 / +7.3 MHz (codes 21, 12, 4) | 1.80 GHz: +3.6 MHz (code 9) | 1.80 GHz: +1.8 MHz (code 15) |
| settling time, worst reference phase | at most 2.5 us | extracted core | 2.446 / 2.445 / 2.443 us | 2.443 us | 2.440 us |
| power after calibration, 1.70 / 1.80 / 1.90 GHz | at most 25 mW at tt | extracted core | 18.36 / 18.38 / 18.40 mW | | |
| code 0 (range top) | at least 1.94 GHz | extracted core | 1.9687 GHz | 1.9498 GHz | 1.9851 GHz |
| code 31 (range bottom) | at most 1.66 GHz | extracted core | 1.6028 GHz | 1.5500 GHz | 1.6546 GHz |
| code 0 at ss, -40 C, 1.98 V / code 31 at ff, 85 C, 1.62 V (project rows range_top_hv, range_bottom_lv) | at least 1.94 / at most 1.66 GHz | extracted core | | 1.9500 GHz | 1.6552 GHz |
| the same with the tank wiring 30% high / 15% low (`make wiring-spread`) | at least 1.94 / at most 1.66 GHz | extracted core, wiring scaled | | 1.9429 GHz (results/wiring-spread) | 1.6578 GHz (results/wiring-spread) |
| largest step between codes | at most 20 MHz | extracted core | 15.98 MHz | 18.11 MHz | 13.98 MHz |
| smallest fall between codes | above 0 | extracted core | 8.50 MHz | 8.95 MHz | 8.01 MHz |
| swing, lowest over the codes | at least 0.4 V peak | extracted core | 0.628 V | 0.558 V | 0.680 V |
| swing at ss, 85 C, 1.62 V, codes 0 and 31 (project row swing_slow_hot) | at least 0.4 V peak | extracted core | | 0.480 V | |
| swing of wl_vco alone with Magic's own extraction, parallel fingers folded (wl_vco configuration) | at least 0.4 V peak | extracted core | 0.610 V | 0.542 V | 0.659 V |
| device voltage on the tank swing (project row) | at most 1.98 V | extracted core | 1.833 V | 1.791 V | 1.914 V (LSB switch, code 1) |
| carrier 100 ns after every bank bit changes, against 370 ns after (project row code_settle) | at most 1 MHz | extracted core | 0.13 MHz | 0.24 MHz | 0.04 MHz |
| modulation gain at 1.70 / 1.80 / 1.90 GHz | 3 to 8 MHz/V | extracted core | 4.07 / 5.01 / 5.83 MHz/V | 6.05 / 6.70 / 7.29 MHz/V | 2.66 / 2.97 / 3.70 MHz/V (missed at 1.70 and 1.80 GHz) |
| modulation nonlinearity, drift taken out | at most 5% | extracted core | 2.03 / 1.71 / 1.44% | 1.07 / 0.92 / 0.92% | 2.47 / 2.45 / 2.18% |
| 0 mV repeated at the end of the modulation sweep (plan: within 5 kHz) | not a row | extracted core | +55 / +66 / +78 kHz | +62 / +81 / +108 kHz | +47 / +50 / +46 kHz |
| divide ratio, code 31 and code 0 (worse one) | 3.96 to 4.04 | extracted core | 3.99997 | 4.00011 | 4.00012 |
| divide ratio, 20 mismatch samples at 1.62 V, -40 and 85 C | 3.96 to 4.04 | extracted core, schematic mismatch of the rest | | 3.99994 to 4.00024 over the 40 runs | |
| logic held until the tank has 90% of its swing, first / second enable (project rows reset_hold, reset_rehold) | margin at least 0 ns | extracted core | 7.1 / 6.4 ns | 8.5 / 8.2 ns | 6.1 / 5.9 ns |
| phase noise at 400 kHz, estimate from .noise (stretch) | at most -107 dBc/Hz | extracted core | -116.6 dBc/Hz | -117.1 dBc/Hz | -116.0 dBc/Hz |
| model code less transistors' code at 1.80 GHz | within 1 | model and extracted core | +1 (12 against 11) | 0 (9) | 0 (15) |
| model carrier at the transistors' code less their carrier | within 8 MHz | model and extracted core | +0.12 MHz | -0.52 MHz | +1.61 MHz |
| logic bench around the model / reset test (Icarus) | 0 failures / 0 unknowns | model with the RTL | 0 of 62 cases / 0 of 12,350 samples | | |
| flow timing and routing of wl_cal (bench flow, slow and fast libraries) | period 1.8182 ns, derate 5%, slack at least 0, no violations | routed wl_cal | setup +0.077 ns (slow corner), hold +0.127 ns (fast corner), 0 violations (flow/README.md) | | |

The drawn core is 269 by 454 um (122,106 um^2, `signoff run signoff/wl_vco.toml`, figure wl_vco.area_um2). It passes KLayout's kit deck, Magic's full rules and the LVS match. The extracted core has 758 devices, which `make pex` folds into 235 lines for the macro's benches and for the drawn core's own configuration, and 882 wiring capacitors, of which it grounds the 333 couplings under 2% of both of their nets (doc/notes/ci-time.md). After the MIM overlap is taken out, each tank node carries about 121 fF of wiring, against the 60 fF a side of the plan (doc/notes/tank-wiring.md).

The four planted faults are caught: a bank unit left off the tank's plate joints (layout, by lvs of wl_vco), the tail's bias node tied to vss in the schematic and drawn to match, so that LVS passes (circuit, by vco_swing), the logic keeping a trial bit whose window fell short (logic, by the logic bench) and the top wiring code bits 4 and 3 to the core's b3 and b4 (circuit, by `make model-check` through model_carrier, -19.6 MHz when it was planted by hand at tt).

Every capacitor on the tank is biased from a level that does not follow vdd (doc/notes/tank-bias.md). The varactors' bias is the common mode of vmodp and vmodn, copied by the loop that sets the fixed capacitors' wells, so that it settles within 40 ns of start-up (doc/notes/vcm-drift.md). The bank's off drivers are low-threshold pfets, because the 1.07 V of drive that voff leaves them is close to a standard pfet's threshold at ss and -40 C (doc/notes/off-driver-threshold.md). Code 0 at ss and -40 C moves by 0.2 MHz between 1.62 V (1.9497 GHz) and 1.98 V (1.9499 GHz), and code 31 at ff and 85 C by 0.6 MHz between 1.98 V (1.6547 GHz) and 1.62 V (1.6553 GHz), against the 4 MHz the plan allows. `make supply-pushing` records the same at all three locked corners (results/supply-pushing, on this tree): from 1.62 to 1.98 V code 0 moves by -0.35, +0.17 and -0.88 MHz and code 31 by -0.45, -0.37 and -0.61 MHz at tt, ss_cold and ff_hot. The range is set by temperature: code 0 is lowest at ss and -40 C, code 31 highest at ff and 85 C.

`make wiring-spread` runs the range ends with the tank wiring scaled by 0.85 and 1.30, the spread between Magic's low and high extraction styles, which CI does not see (results/wiring-spread). On the nominal trim code 0 at ss, -40 C missed range_top with the wiring 30% high (1.9386 GHz); the accumulation capacitors' fingers went from 4.58 to 4.555 um, after which both ends hold with 2.8 and 2.2 MHz to spare (doc/notes/wiring-spread-trim.md). Run again on this tree (low-threshold off drivers, grounded small couplings), code 0 at ss, -40 C, 1.62 V is 1.9429 GHz with the wiring 30% high and code 31 at ff, 85 C, 1.62 V is 1.6578 GHz with it 15% low, 2.9 and 2.2 MHz inside the rows.

Each block's shortest bench (range, startup, reenable, divider, codestep) was run at the eight crossed points of supply, temperature and the kit's passives by `make crossed` on the extracted core and benches of commit a1714aa, with startup run again on this tree after its code-0 window was shortened, recorded in results/crossed with its table in results/crossed/figures.md. No block stopped working and no row was missed: code 0 is lowest at 1.9500 GHz (ss, -40 C, 1.98 V), code 31 highest at 1.6552 GHz (ff, 85 C, 1.62 V), the swing lowest at 0.480 V (ss, 85 C, 1.62 V), the divide ratio 3.9994 to 4.0001, the reset hold and re-hold margins 5.2 to 8.3 ns, and code_settle at most 0.258 MHz. The same points on commit 7f18e72, before this round's changes to the benches and the extracted netlist, showed the same.

The halved time step was run on this tree's extracted core (`make timestep`; results/timestep-cal and results/timestep-cal-6ps): with 3 ps the search at tt and 1.80 GHz ended on code 12 at 1.7996 GHz (-0.428 MHz), and with 6 ps on code 12 at 1.7994 GHz (-0.603 MHz), a move of 0.18 MHz. With 3 ps every code of the codes bench at tt moved by +0.32 to +0.48 MHz against the 6 ps run on the same netlist (results/timestep-codes/comparison.txt, against results/pex-reduction/codes-tt, whose start-up current still ran to the end). The cal deck merges breakpoints closer than 0.1 fs, which is what stopped the 3 ps run at 2.025 us before (doc/notes/timestep-cal-abort.md). kmod sweeps vmod at 10 ps, because its gain is a difference of carriers: against 6 ps the gain moved by -0.04% at tt, 1.80 GHz and -0.4% at ff_hot, 1.70 GHz (results/kmod-step).

The modulation gain misses its window at ff_hot below 1.90 GHz, and stands in `signoff/pending` with its three recorded attempts, together with the project's own open finds. kmod's nonlinearity is 0.92 to 2.47% at the nine points; the 0 mV repeat is +46 to +108 kHz, from vacc, the wells of the fixed capacitors, which settles after start-up with a time constant of 470 ns (results/kmod-drift; signoff/pending, row kmod_repeat). The sweep order keeps it out of the gain. The C-V record of the varactor (`make varactor-cv`) places the pair at the foot of its accumulation edge and shows a spread of 1.4 over the nine points once biased 0.2 to 0.25 V into it (doc/notes/kmod-gain-low.md).

CI took 3571 s (59.5 minutes) in that clean clone on 8 cores, under the plan's 60 minutes by half a minute, with the flow in it. `make test` took 3561 s of wall time and 411 core-minutes of CPU time (24,483 s user and 168 s system, which `.ci/run` prints), and the macro's run folders add up to 412 minutes (results/ci-time/run-folders-645da43.txt, summed as its command.txt says): cal 181, kmod 69, codes 54, startup 43, codestep 20, the flow 12, model 13, noise 8, range 7 and reenable 4. The macro's benches took 3349 s and its two planted faults 178 s after them; the drawn core's configuration and the unit tests ran beside them. The five cal runs set CI's floor: each is 2.56 us of the whole macro at 6 ps, and they took 36.0 to 36.5 minutes on five cores. signoff starts the runs in the order of the specification's rows, so the flow started at minute 43.4, after the model's runs, and ended last at minute 55.6, 2.7 minutes after the last codestep run. Against the runs before (4047 s at a928641 and 3852 s at 46da77d), kmod measures each vmod level over 100 carrier cycles in place of 200, the flow places wl_cal in a 115 um die in place of 105 um, which shortened its detailed routing, and the unit tests run beside signoff (doc/notes/ci-time.md, fifth round). A second clean clone, of commit b570cbe (make targets that build what they need, the varactor C-V bench, which no row runs, and docs), took 3942 s (65.7 minutes) with every figure the same to the last digit: 456 core-minutes of CPU time for the same work, 11% more than the run before, and 452 minutes of run folders, the benches after the cal runs taking a fifth to a quarter longer (results/ci-time/run-folders-b570cbe.txt). On this machine CI is therefore at its 60 minutes and not under them: the flow, which starts after the model's runs at minute 43 to 46 and ends last, and the cal runs, which fill five cores for 36 to 38 minutes, set the time (doc/notes/ci-time.md, fifth round).

## Using it

The project needs the `signoff` command installed on this machine, which is its sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`. It also needs ngspice 45, Verilator, Icarus Verilog, the sky130A PDK under PDK_ROOT, Python 3 with numpy, pytest and matplotlib (for the datasheet's plots), a Python with the klayout module (PYTHON_EXE) for the layout, GNU make, and Yosys, OpenROAD and the OpenROAD flow scripts under FLOW_HOME for the logic's flow, which CI runs as a bench.

| Command | What it does |
|---|---|
| `make sim` | the whole macro with wl_cal in the loop at CORNER (tt) and TARGET (1.80e9); prints the final code and the carrier |
| `make test` | the drawn core and its extraction (`make pex`), then the project's own tests (pytest) beside `signoff run` of signoff/wl_vco.toml and of signoff/wrasse_lock.toml; `.ci/run` calls it |
| `make corners` | cal at 1.80 GHz and startup at every corner, recorded in results/ |
| `make mc SEEDS=20 CORNER=ss VDD=1.62` | the mismatch start-up runs, recorded in results/ |
| `make sweep-codes` | all 32 codes at every corner, recorded in results/sweep-codes |
| `make timestep` | codes and cal at tt with the time step halved, recorded in results/ |
| `make layout` | draws wl_vco into build/gds/wl_vco.gds and renders doc/wl_vco.png |
| `make lvs` | DRC (KLayout's kit deck and Magic's full rules) and LVS of the drawn core, `signoff run signoff/wl_vco.toml --only drc,lvs` |
| `make pex` | the extracted netlist of the drawn core (`signoff extract`), less the MIM overlap that Magic counts twice, with parallel fingers folded and coupling capacitors under 2% of both nets grounded: build/extracted/wl_vco_reduced.spice, which the macro's benches simulate, and Magic's extraction with its fingers folded alone, build/extracted/wl_vco_magic_folded.spice, which signoff/wl_vco.toml simulates |
| `make crossed` | each block's shortest bench at the crossed points of supply, temperature and the kit's passives, recorded in results/crossed |
| `make wiring-spread` | the range ends with the tank wiring scaled by 0.85 and 1.30, recorded in results/wiring-spread |
| `make supply-pushing` | codes 0 and 31 at 1.62 and 1.98 V at each locked corner, recorded in results/supply-pushing |
| `make varactor-cv` | one modulation varactor's C-V at 1.8 GHz at each corner, with its edge and its slope weighted over 0.25 to 0.40 V of swing against bias, recorded in results/varactor-cv |
| `make logic` | the logic's self-checking bench around the model and its reset test, in Icarus |
| `make model-check TARGET=1.80e9 CORNER=tt` | the model bench at one corner: the transistors' code and carrier, the model's, and the two figures; it fails when a model row is missed |
| `make model-sweep` | every target from 1.70 to 1.90 GHz and the modulation line at each carrier on the model fitted at each corner, recorded in results/model-sweep |
| `make flow` | wl_cal through the stock ORFS flow on sky130hd (slow and fast corners, 550 MHz, 5% derate), with its work in build/flow; the same script is the bench flow of signoff/wrasse_lock.toml (flow/README.md) |
| `make clock-load` | after `make flow`, writes the routed wl_cal's clock input (the port's routed wire and the clock gate's input capacitance) into benches/cal_clock.spice, the converter's load in every macro bench |
| `make record-ci`, `make plots` | after `make test`, keep the datasheet's inputs in results/ci, and draw them into doc/plots |

Every target that simulates the macro first builds what it needs in a fresh clone: the extracted netlist (`make pex`) when it is missing or older than the layout script and the netlist steps, and the Verilator library of wl_cal for the benches that run the logic in the loop. `make sim` in a fresh clone built both and ended on code 12 at 1.7992 GHz (results/fresh-clone-sim).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: core, tank, vco, div2, cml2cmos, buffer, inductor, endelay, and the analog top wrasse_lock |
| rtl/ | wl_cal.sv and the d_cosim wrapper wl_cal_cosim.v |
| model/ | wl_vco_model.sv, the real-number model of the macro with wl_cal inside, and tb_model_run.sv, one calibration or one held code |
| flow/ | the ORFS configuration, constraints and script for wl_cal |
| benches/ | ngspice decks (cal, codes, range, codestep, startup, reenable, noise, vco), their shared fixture with the routed logic's clock input (cal_clock.spice, made by `make clock-load`), the kmod, model and flow command benches, the logic bench (benches/logic) and the measurement code |
| layout/ | wl_vco.py, the klayout.db script that draws the VCO core (doc/layout.md) |
| signoff/ | the configurations of the macro and of the drawn core, their locked limits and the list of open items, pending |
| tests/ | pytest tests of the measurement code and the scripts, the RTL testbench, and the planted faults (tests/faults) |
| doc/ | the datasheet and its plots, the design review table and notes on design failures |
| results/ | recorded sweeps, each with the command that made it |
| scripts/ | recording, the netlist steps of `make pex` (mim_overlap.py, fold_parallel.py, ground_coupling.py), scale_wiring.py, startup_current.py (writes the benches' seeded start-up current), the crossed-corner table, the model sweep, clock_load.py (the logic's clock input from the routed block) and the datasheet's trace and plots |
