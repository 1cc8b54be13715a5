# wrasse-lock

wrasse-lock is a 1.8 GHz LC VCO hard macro on SKY130 for the phase path of a polar transmitter. From enable it calibrates its 5-bit capacitor bank onto any carrier from 1.70 to 1.90 GHz within 30 MHz in under 2.5 us, from a 1.62 to 1.98 V supply over -40 to 85 C.

An NMOS cross-coupled pair drives a tank made of a lumped 3 nH differential inductor, fixed pfet accumulation capacitance, two pfet varactor pairs and a binary-weighted MIM bank. The modulation pair is wired in opposite orientation on the two tank halves, so a differential voltage on vmodp and vmodn moves both halves the same way. Its gain does not depend on the fine voltage, and scales with the cube of the carrier. Two CML dividers and a CML-to-CMOS converter clock the SystemVerilog calibration logic at a quarter of the carrier. It counts that clock over one 400 ns reference period and binary-searches the bank, MSB first. Every capacitor on the tank is biased by a level that does not move with the supply: the varactors from the common mode of vmodp and vmodn (vcm), copied onto a low-impedance node by the loop that also sets the fixed capacitors 1.5 vcm (1.35 V) below the tank's common mode, and the bank's off and on levels from their own divider. vcm therefore sets the bias of the varactors and the fixed capacitors, and the carrier follows it far more strongly than the differential input. The modulation pair rests a quarter of that common mode off the copy, on its accumulation edge, where its slope hardly moves with the corner.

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

The VCO core is drawn (doc/layout.md). Rows marked extracted simulate it from its layout, through Magic's extraction with the MIM overlap that Magic counts twice taken out (signoff/pending, row mim_overlap_extraction); the rest of the macro is the schematic with estimated wire loads between blocks. signoff's tables call every macro row "on the schematic", since its layout key covers wl_vco only. Everything runs in ngspice 45 on the sky130A models. The columns tt, ss_cold and ff_hot are the corners of `signoff/wrasse_lock.toml` (1.80 V 27 C; ss, 1.62 V, -40 C, R and C high; ff, 1.98 V, 85 C, R and C low). Unless a row says otherwise, the figures come from `.ci/run` in a clean clone of commit 6dc6637 with an empty HOME, which ended SIGNOFF PASS for both signoff/wrasse_lock.toml and signoff/wl_vco.toml, with every planted fault caught (results/ci, `make record-ci`). doc/datasheet.md gives the same figures for a designer who places the macro, with its plots.

![wl_vco](doc/wl_vco.png)

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| carrier error at 1.70 / 1.80 / 1.90 GHz | within 30 MHz | extracted core | -3.4 / -1.0 / -7.4 MHz (codes 21, 12, 5) | 1.80 GHz: +3.5 MHz (code 9) | 1.80 GHz: -8.8 MHz (code 16) |
| settling time, worst reference phase | at most 2.5 us | extracted core | 2.444 / 2.443 / 2.444 us | 2.443 us | 2.439 us |
| power after calibration, 1.70 / 1.80 / 1.90 GHz | at most 25 mW at tt | extracted core | 18.38 / 18.40 / 18.42 mW | | |
| code 0 (range top) | at least 1.94 GHz | extracted core | 1.9688 GHz | 1.9500 GHz | 1.9853 GHz |
| code 31 (range bottom) | at most 1.66 GHz | extracted core | 1.6024 GHz | 1.5496 GHz | 1.6547 GHz |
| code 0 at ss, -40 C, 1.98 V / code 31 at ff, 85 C, 1.62 V (project rows range_top_hv, range_bottom_lv) | at least 1.94 / at most 1.66 GHz | extracted core | | 1.9504 GHz | 1.6551 GHz |
| the same with the tank wiring 30% high / 15% low (`make wiring-spread`) | at least 1.94 / at most 1.66 GHz | extracted core, wiring scaled | | 1.9431 GHz (results/wiring-spread) | 1.6577 GHz (results/wiring-spread) |
| largest step between codes | at most 20 MHz | extracted core | 16.02 MHz | 18.17 MHz | 14.00 MHz |
| smallest fall between codes | above 0 | extracted core | 8.50 MHz | 8.95 MHz | 7.99 MHz |
| swing, lowest over the codes | at least 0.4 V peak | extracted core | 0.628 V | 0.557 V | 0.680 V |
| swing at ss, 85 C, 1.62 V, codes 0 and 31 (project row swing_slow_hot) | at least 0.4 V peak | extracted core | | 0.480 V | |
| swing of wl_vco alone with Magic's own extraction, parallel fingers folded (wl_vco configuration) | at least 0.4 V peak | extracted core | 0.609 V | 0.542 V | 0.659 V |
| device voltage on the tank swing (project row) | at most 1.98 V | extracted core | 1.839 V | 1.796 V | 1.914 V (LSB switch, gate to source) |
| carrier 100 ns after every bank bit changes, against 370 ns after (project row code_settle) | at most 1 MHz | extracted core | 0.14 MHz | 0.25 MHz | 0.05 MHz |
| modulation gain at 1.70 / 1.80 / 1.90 GHz | 3 to 8 MHz/V | extracted core | 4.73 / 5.34 / 5.82 MHz/V | 4.39 / 5.00 / 5.64 MHz/V | 4.43 / 4.75 / 5.34 MHz/V |
| modulation nonlinearity, drift taken out | at most 5% | extracted core | 1.11 / 1.12 / 1.24% | 1.87 / 1.76 / 1.71% | 1.31 / 1.33 / 1.16% |
| 0 mV repeated at the end of the modulation sweep (plan: within 5 kHz) | not a row | extracted core | +58 / +70 / +83 kHz | +65 / +84 / +110 kHz | +50 / +55 / +50 kHz |
| divide ratio, code 31 and code 0 (worse one) | 3.96 to 4.04 | extracted core | 3.99995 | 4.00022 | 3.99994 |
| divide ratio, 20 mismatch samples at 1.62 V, -40 and 85 C | 3.96 to 4.04 | extracted core, schematic mismatch of the rest | | 3.99992 to 4.00024 over the 40 runs | |
| logic held until the tank has 90% of its swing, first / second enable (project rows reset_hold, reset_rehold) | margin at least 0 ns | extracted core | 6.9 / 6.6 ns | 8.4 / 8.4 ns | 5.9 / 5.9 ns |
| phase noise at 400 kHz, estimate from .noise (stretch) | at most -107 dBc/Hz | extracted core | -116.6 dBc/Hz | -117.1 dBc/Hz | -116.0 dBc/Hz |
| model code less transistors' code at 1.80 GHz | within 1 | model and extracted core | +1 (12 against 11) | 0 (9) | 0 (15) |
| model carrier at the transistors' code less their carrier | within 8 MHz | model and extracted core | +0.15 MHz | -0.49 MHz | +1.58 MHz |
| logic bench around the model / reset test (Icarus) | 0 failures / 0 unknowns | model with the RTL | 0 of 62 cases / 0 of 12,350 samples | | |
| flow timing and routing of wl_cal (bench flow, slow and fast libraries) | period 1.8182 ns, derate 5%, slack at least 0, no violations | routed wl_cal | setup +0.077 ns (slow corner), hold +0.127 ns (fast corner), 0 violations (flow/README.md) | | |

At ff_hot the search ended on code 16, 8.8 MHz under the target. Code 16 runs at 1.7913 GHz there, so a 400 ns window holds 179.1 div4 cycles, and the first window counted 180 edges by its phase, so the MSB was kept on one count. A count over one reference period is 10 MHz of carrier, and the error stays within it (results/cal-phase-ff_hot).

The drawn core is 269 by 454 um (122,106 um^2, figure wl_vco.area_um2 of `signoff run signoff/wl_vco.toml`). It passes KLayout's kit deck, Magic's full rules and the LVS match. The extracted core has 762 devices, which `make pex` folds into 239 lines, and 919 wiring capacitors, of which it grounds the 355 couplings under 2% of both of their nets (doc/notes/ci-time.md). Each tank node carries 121 fF of wiring once the MIM overlap is taken out, against the 60 fF a side of the plan (doc/notes/tank-wiring.md).

The four planted faults are caught in that run: a bank unit left off the tank's plate joints (layout, by lvs of wl_vco), the tail's bias node tied to vss in the schematic and drawn to match, so that LVS passes (circuit, by vco_swing), the logic keeping a trial bit whose window fell short (logic, by the logic bench) and the top wiring code bits 4 and 3 to the core's b3 and b4 (circuit, by `make model-check` through model_carrier, -19.7 MHz).

The modulation pair rests on its accumulation edge at Vgw = +0.225 V. The p side's gate and the n side's well sit vcm/4 off the bias loop's copy of vcm, each from half of the loop's current in one unit of its resistor, so the offset follows neither vdd nor the resistor corner, and the two currents cancel where they meet. There the varactor's slope averaged over the swing hardly moves with the corner, and the gain spans 4.39 to 5.82 MHz/V over the nine points, where at the foot of the edge it spanned 2.66 to 7.29 (CI run of commit 645da43; doc/notes/kmod-gain-low.md, attempt 4). At each process with the supply at 1.62 and 1.98 V and the temperature at -40 and 85 C it stays within 4.16 to 5.97 MHz/V and 1.87% (`make kmod-crossed`, results/kmod-crossed). The 0 mV repeat comes from vacc, the wells of the fixed capacitors, which settles after start-up with a time constant of 470 ns (results/kmod-drift, and results/kmod-drift-edge on this core; signoff/pending, row kmod_repeat), and the sweep order keeps it out of the gain.

Every capacitor on the tank is biased from a level that does not follow vdd (doc/notes/tank-bias.md), and the bank's off drivers are low-threshold pfets (doc/notes/off-driver-threshold.md). From 1.62 to 1.98 V code 0 moves by -0.18, +0.33 and -0.69 MHz and code 31 by -0.35, -0.24 and -0.52 MHz at tt, ss_cold and ff_hot, against the 4 MHz that the plan allows (`make supply-pushing`, results/supply-pushing). The range is set by temperature: code 0 is lowest at ss and -40 C, code 31 highest at ff and 85 C.

`make wiring-spread` runs the range ends with the tank wiring scaled by 0.85 and 1.30, the spread between Magic's low and high extraction styles, which CI does not see (results/wiring-spread). Both ends hold, with 3.1 MHz inside range_top and 2.3 MHz inside range_bottom, after the accumulation capacitors were trimmed for the pair's new rest capacitance (doc/notes/wiring-spread-trim.md, doc/notes/kmod-gain-low.md).

Each block's shortest bench (range, startup, reenable, divider, codestep) was run at the eight crossed points of supply, temperature and the kit's passives (`make crossed`, results/crossed, table in results/crossed/figures.md). No block stopped working and no row was missed: code 0 is lowest at 1.9504 GHz (ss, -40 C, 1.98 V), code 31 highest at 1.6551 GHz (ff, 85 C, 1.62 V), the swing lowest at 0.480 V (ss, 85 C, 1.62 V), the divide ratio 3.9994 to 4.0002, the reset hold and re-hold margins 5.35 to 8.17 ns, and code_settle at most 0.266 MHz.

The halved time step was run on the core of commit 86d8bb4, before the offset bias (`make timestep`; results/timestep-cal and results/timestep-cal-6ps): with 3 ps the search at tt and 1.80 GHz ended on the same code 12 as with 6 ps, 0.18 MHz apart, and every code of the codes bench moved by +0.32 to +0.48 MHz (results/timestep-codes/comparison.txt). kmod sweeps vmod at 10 ps, because its gain is a difference of carriers: against 6 ps the gain moved by -0.04% at tt, 1.80 GHz and -0.4% at ff_hot, 1.70 GHz (results/kmod-step, with the pair at the foot of its edge).

CI took 1276 s (21.3 minutes) in that clean clone on 8 cores, under the plan's 60 minutes and its aim of 30. `make test` used 146 core-minutes of CPU time (8,733 s user and 52 s system, which `.ci/run` prints), and the macro's run folders add up to 141 minutes: cal 57, kmod 25, codes 17, startup 16, codestep 8, the flow 5, model 5 and the rest 7 (results/ci-time/run-folders-6dc6637.txt). The five cal runs filled five cores for the first 11.6 minutes, and the flow ended last, at minute 19.6. CI's time follows the machine, so the yardstick is one cal run at tt timed alone on the same machine: `time make sim` took 680 s there (results/ci-time/yardstick-6dc6637.txt), so CI's work was 12.9 cal runs (doc/notes/ci-time.md, sixth round).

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
| `make kmod-crossed` | kmod at each process with the supply at 1.62 and 1.98 V and the temperature at -40 and 85 C, recorded in results/kmod-crossed |
| `make varactor-cv` | one modulation varactor's C-V at 1.8 GHz at each corner, with its edge and its slope weighted over 0.25 to 0.40 V of swing against bias, recorded in results/varactor-cv |
| `make logic` | the logic's self-checking bench around the model and its reset test, in Icarus |
| `make model-check TARGET=1.80e9 CORNER=tt` | the model bench at one corner: the transistors' code and carrier, the model's, and the two figures; it fails when a model row is missed |
| `make model-sweep` | every target from 1.70 to 1.90 GHz and the modulation line at each carrier on the model fitted at each corner, recorded in results/model-sweep |
| `make flow` | wl_cal through the stock ORFS flow on sky130hd (slow and fast corners, 550 MHz, 5% derate), with its work in build/flow; the same script is the bench flow of signoff/wrasse_lock.toml (flow/README.md) |
| `make clock-load` | after `make flow`, writes the routed wl_cal's clock input (the port's routed wire and the clock gate's input capacitance) into benches/cal_clock.spice, the converter's load in every macro bench |
| `make record-ci`, `make plots` | after `make test`, keep the datasheet's inputs in results/ci, and draw them into doc/plots |

Every target that simulates the macro first builds what it needs in a fresh clone: the extracted netlist (`make pex`) when it is missing or older than the layout script and the netlist steps, and the Verilator library of wl_cal for the benches that run the logic in the loop. `make sim` in a fresh clone of commit 89b30a3 built both and ended on code 12 at 1.7992 GHz (results/fresh-clone-sim).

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
