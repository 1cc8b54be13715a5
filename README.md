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

RESULTS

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
