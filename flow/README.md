# Place and route of wl_cal

The calibration logic is placed and routed by the stock ORFS flow in `$FLOW_HOME` on sky130hd, from `rtl/wl_cal.sv` as it stands. `make flow` runs `flow/run.py`, which runs the flow through routing and the final report with its work under `build/flow`, times the final database in OpenSTA one corner a session, and prints the figures below. The bench `flow` of `signoff/wrasse_lock.toml` (`benches/flow.py`) runs the same script in CI and passes its figures on to the rows flow_period, flow_derate, flow_setup, flow_hold and flow_route. `make clock-load` then draws the clock input of the routed block into `benches/cal_clock.spice`, the converter's load in the macro's benches.

| file | contents |
|---|---|
| `flow/run.py` | runs the flow and OpenSTA, reads their reports, prints the figures |
| `flow/sta.tcl` | one corner's timing of `6_final.odb` with the flow's own SPEF and SDC |
| `flow/wl_cal/config.mk` | design, corners, synthesis library, floorplan, repair and routing settings |
| `flow/wl_cal/constraint.sdc` | clock, derates and port constraints |
| `flow/wl_cal/clock_gates.tcl`, `clock_gate.v` | synthesis hook that maps the RTL's clock gate to the kit's ICG |
| `flow/wl_cal/post_cts.tcl` | timing repair after the clock tree, with the SDC read again |

## Clock gate

The RTL has one clock gate, the first cell of its tree, which stops the logic after done. It writes it as a latch that is open while the clock is low, followed by an AND with the clock. The stock synthesis would map these to `dlxtn` and `and2`, which CTS and OpenSTA treat as a latch and a logic gate on the clock. The hook runs before synthesis and replaces the pair with `sky130_fd_sc_hd__dlclkp_1` by Yosys's `extract`, with `clock_gate.v` as the pattern. It fails when a latch is left over or when there is not exactly one gate. Synthesis names the gate after the clock it drives, with the cell type after a backslash (`gclk\sky130_fd_sc_hd__dlclkp_1`).

## Synthesis library

The platform maps with its typical library, where an or2 is as quick as a nand2. At the slow corner an or2 takes 0.53 to 0.65 ns to a falling output, a third of the period, against 0.10 to 0.30 ns for an inverting gate. `config.mk` sets `LIB_FILES` to the slow library (with `override`, since the platform sets it after the design's file), so ABC maps by the delays that bind. Every later stage reads the libraries of `CORNERS`.

## Constraints

- `clk` has a period of 1.8182 ns (550 MHz).
- Every cell and net delay is derated by 0.95 early and 1.05 late.
- `ref` and `en` are asynchronous to `clk` and enter through their own synchronisers. Their paths are bounded to one period and have no hold check.
- `target` may change only while `en` is low, and `start_q` first feeds a window five cycles after `en` rises. Its paths are given four periods and no hold check.
- Output delays are 20% of the period, counted from the mean clock arrival at the registers once the tree is built.
- The clock gate's enable, `!done`, has two cycles for setup (`set_multicycle_path 2 -setup`) and keeps its hold check on the launching edge (`-hold 1`). done rises at the last decision, when trial becomes zero; from then on every register that reaches code or done has its next state equal to its state, so the edge after done changes nothing whether it passes, is gated or is cut short. The logic bench forces the gate open for 16 edges after done and checks that code and done hold.

The slow corner is the ss -40 C 1.60 V library. The fast corner is the ff -40 C 1.95 V library, the fastest of the kit and the nearest to the macro's top supply of 1.98 V, so hold is repaired and judged where it is shortest.

## Figures

| figure | source |
|---|---|
| `period_ns` | `create_clock` in the SDC as OpenSTA holds it (`write_sdc`) |
| `derate_pct` | smallest `set_timing_derate` there, which must cover cell and net delays, early and late |
| `setup_slack_ns` | worst `report_worst_slack -max` of the two corners |
| `hold_slack_ns` | worst `report_worst_slack -min` of the two corners |
| `route_violations` | last violation count of the detailed router |

A missing tool, a stage that fails, a report without its line, a missing corner or a warning of `check_setup` stops the script with a non-zero exit and no figures. The worst paths of each corner are kept in `build/flow/sta/CORNER.log`.

## Status

The last full run, through the bench `flow` of the configuration in the clean-clone CI run of commit 6dc6637, took 5.4 minutes on two threads beside the macro's last benches, 3.1 of them in detailed routing (results/ci-time/run-folders-6dc6637.txt, and the flow's 5_2_route.log). The same flow took 7.0 minutes alone on a slower machine (`make flow` on commit 645da43's tree; results/ci-time/flow-floorplans.txt). Its cells cover 5,179 um^2, 48% of the core of the 115 um die.

| figure | value | corner |
|---|---|---|
| `period_ns` | 1.8182 | |
| `derate_pct` | 5 | |
| `setup_slack_ns` | 0.0766 | slow (fast: +1.068) |
| `hold_slack_ns` | 0.1274 | fast (slow: +0.191) |
| `route_violations` | 0 | |

The worst setup path at the slow corner is a decision pulse, a nor and a nand after a flop, as the budget allows:

| stage | delay (ns) | arrival (ns) |
|---|---|---|
| `clk` port, the clock gate, `clkbuf_0_gclk`, `clkbuf_3_3__f_gclk` | 1.117 | 1.117 |
| `decide_ahead` clock to output (dfxtp_2) | 0.757 | 1.874 |
| `decide_ahead & !reached` (nor2b_4, fanout 5) | 0.417 | 2.291 |
| `clear_n[3]` (nand2_1) | 0.189 | 2.480 |

It is required at 2.557 ns (the next edge at the register, 2.832 ns, plus 0.077 ns of reconvergence pessimism, less a setup time of 0.352 ns).

The first routed run, with three cascaded clock gates whose enables came from registers below them in the tree, missed setup by 1.455 ns at the slow corner on 30 endpoints; doc/notes/routed-logic-timing.md gives its cause and the three steps that closed it.
