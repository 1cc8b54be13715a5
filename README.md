# wrasse-lock

wrasse-lock is a 1.8 GHz LC VCO hard macro on SKY130 for the phase path of a polar transmitter. From enable it calibrates its 5-bit capacitor bank onto any carrier from 1.70 to 1.90 GHz within 30 MHz in under 2.5 us, from a 1.62 to 1.98 V supply over -40 to 85 C.

An NMOS cross-coupled pair drives a tank made of a lumped 3 nH differential inductor, fixed pfet accumulation capacitance, two pfet varactor pairs and a binary-weighted MIM bank. The modulation pair is wired in opposite orientation on the two tank halves, so a differential voltage on vmodp and vmodn moves both halves the same way and a common-mode move cancels. Its gain does not depend on the fine voltage, and scales with the cube of the carrier. Two CML dividers and a CML-to-CMOS converter clock the SystemVerilog calibration logic at a quarter of the carrier. It counts that clock over one 400 ns reference period and binary-searches the bank, MSB first.

```
             vdd (centre tap)
                  |
            wl_inductor  3 nH, Q 10
              |        |
  vmodp vmodn |        |  vfine
  ---------> +----------+ <---------
  ibias, en  |  wl_vco  |  (wl_core + wl_tank)
  ---------> +----------+ <--------- b[4:0] from wl_cal
              tankp  tankn
               |  |
     +---------+  +-------------------+
     |                                |
  wl_buffer --> outp, outn         wl_div2 --> wl_div2 --> wl_cml2cmos --> div4
  (driver input)                   (/2)        (/2)                          |
                                                                             |
  en --> wl_endelay --> enlogic ---------------> wl_cal (SystemVerilog) <-- ref, target[7:0]
                                                   |
                                         code[4:0], done
```

## Results

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet), simulated in ngspice 45 with the sky130A models. The columns tt, ss_cold and ff_hot are the corners of `signoff/wrasse_lock.toml` (1.80 V 27 C; ss, 1.62 V, -40 C, R and C high; ff, 1.98 V, 85 C, R and C low). Unless the row says otherwise, figures come from `.ci/run` (`make test`, whole `signoff run`) in a clean clone of commit 65977ef, whose circuits are the ones committed now. The codes figures come from `make sweep-codes` on the same design (results/sweep-codes), because that CI run's codes bench at tt ran past its 30 minute time-out under the load of other simulations on the machine (it now has 60).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| carrier error at 1.70 / 1.80 / 1.90 GHz | within 30 MHz | -2.0 / -6.4 / +7.2 MHz (codes 22, 13, 4) | 1.80 GHz: -1.4 MHz (code 10) | 1.80 GHz: -1.2 MHz (code 15) |
| settling time, worst reference phase | at most 2.5 us | 2.466 / 2.466 / 2.465 us | 2.476 us | 2.457 us |
| power after calibration, 1.80 GHz | at most 25 mW at tt | 17.9 mW (17.9 and 17.9 at 1.70 and 1.90 GHz) | 15.5 mW, not judged | 20.4 mW, not judged |
| code 0 (range top) | at least 1.94 GHz | 1.9594 GHz | 1.9461 GHz | 1.9692 GHz |
| code 31 (range bottom) | at most 1.66 GHz | 1.6156 GHz | 1.5720 GHz | 1.6569 GHz |
| largest step between codes | at most 20 MHz | 14.95 MHz | 16.38 MHz | 13.18 MHz |
| smallest fall between codes | above 0 | 8.64 MHz | 8.98 MHz | 7.58 MHz |
| swing, lowest over the codes | at least 0.4 V peak | 0.497 V | 0.452 V | 0.528 V |
| swing of the extracted wl_vco alone, lower of codes 31 and 0 (vco bench of `signoff/wl_vco.toml` on the redrawn core, clean copy of its fault run) | at least 0.4 V peak | 0.619 V | 0.553 V | 0.667 V |
| device voltage on the tank swing (project row) | at most 1.98 V | 1.777 V | 1.595 V | 1.972 V (fixed capacitor, code 0) |
| modulation gain at 1.70 / 1.80 / 1.90 GHz | 3 to 8 MHz/V | 4.57 / 5.53 / 6.60 MHz/V | 6.76 / 7.73 / 8.45 MHz/V (missed at 1.90 GHz) | 2.83 / 3.47 / 4.10 MHz/V (missed at 1.70 GHz) |
| modulation nonlinearity | at most 5% | 1.67 / 1.83 / 1.16% | 0.51 / 0.46 / 0.37% | 1.98 / 2.00 / 1.98% |
| divide ratio, code 31 and code 0 (worse one) | 3.96 to 4.04 | 3.99996 | 3.99998 | 4.00004 |
| divide ratio, 20 mismatch samples at 1.62 V, -40 and 85 C | 3.96 to 4.04 | | 3.9996 to 4.0029 over the 40 runs | |
| logic held until the tank runs (project row) | margin at least 0 ns | 23.3 ns | 32.4 ns (14.7 ns least over the 40 mismatch runs) | 16.0 ns |
| phase noise at 400 kHz, estimate from .noise (stretch) | at most -107 dBc/Hz | -114.8 dBc/Hz | -115.4 dBc/Hz | -114.2 dBc/Hz |
| model against transistors | 1 code, 8 MHz | not built yet | | |
| logic bench, reset test, flow timing | 0 failures, slack at least 0 | not built yet | | |

The plan's frequency budget held within a few MHz: it gave code 0 at 1.953, 1.943 and 1.963 GHz and code 31 at 1.615, 1.572 and 1.657 GHz at tt, ss_cold and ff_hot, and the code-0 step at ss_cold as 16.3 MHz. The tightest margins are range_bottom at ff_hot (3.1 MHz), range_top at ss_cold (6.1 MHz) and the device voltage at ff_hot (8 mV). With the time step halved to 3 ps, the frequency of every code at tt moved by 0.61 MHz at most (results/timestep-codes, compared by scripts/compare_codes.py). The cal run at 3 ps aborted at 2.025 us with a time step too small, before the search ended, so the carrier's move under a halved step is not shown yet (results/timestep-cal, listed in `signoff/pending`).

The modulation gain misses its window at two of the nine points. Its C-V slope moves by a factor of 2 from ss_cold to ff_hot, and three attempts at it are kept in doc/notes. It is the one unmet row, and it stands in `signoff/pending`, which CI prints, together with the parts that are not built yet: the model, the logic bench and flow, the drawn core, the planted faults and the datasheet. `.ci/run` in a clean clone of commit a1d9bd4, with an empty HOME, ended SIGNOFF OPEN and took 2891 s (48 minutes) on this 8-core machine, against an aim of 30 minutes. Its figures equal those above, the codes rows included. The five calibration runs (about 30 CPU minutes each) and the nine modulation runs (about 15 each) set it.

## Using it

The project needs the `signoff` command installed on this machine, which is its sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`. It also needs ngspice 45, Verilator, Icarus Verilog, the sky130A PDK under PDK_ROOT, Python 3 with numpy and pytest, a Python with the klayout module (PYTHON_EXE) for the layout, and GNU make.

| Command | What it does |
|---|---|
| `make sim` | the whole macro with wl_cal in the loop at CORNER (tt) and TARGET (1.80e9); prints the final code and the carrier |
| `make test` | the project's own tests (pytest), then `signoff run signoff/wrasse_lock.toml`; `.ci/run` calls it |
| `make corners` | cal at 1.80 GHz and startup at every corner, recorded in results/ |
| `make mc SEEDS=20 CORNER=ss VDD=1.62` | the mismatch start-up runs, recorded in results/ |
| `make sweep-codes` | all 32 codes at every corner, recorded in results/sweep-codes |
| `make timestep` | codes and cal at tt with the time step halved, recorded in results/ |
| `make layout` | draws wl_vco into build/gds/wl_vco.gds and renders doc/wl_vco.png |
| `make lvs` | DRC (KLayout's kit deck and Magic's full rules) and LVS of the drawn core, `signoff run signoff/wl_vco.toml --only drc,lvs` |
| `make pex` | the extracted netlist of the drawn core, `signoff run signoff/wl_vco.toml --only pex` |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: core, tank, vco, div2, cml2cmos, buffer, inductor, endelay, and the analog top wrasse_lock |
| rtl/ | wl_cal.sv and the d_cosim wrapper wl_cal_cosim.v |
| benches/ | ngspice decks (cal, codes, startup, noise, vco), the kmod command bench, and the measurement code |
| layout/ | wl_vco.py, the klayout.db script that draws the VCO core (doc/layout.md) |
| signoff/ | the configurations of the macro and of the drawn core, their locked limits and the list of open items, pending |
| tests/ | pytest tests of the measurement code and the RTL testbench |
| doc/ | the design review table and notes on design failures |
| results/ | recorded sweeps, each with the command that made it |
