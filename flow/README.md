# Place and route of wl_cal

The calibration logic is placed and routed by the stock ORFS flow in `$FLOW_HOME` on sky130hd, from `rtl/wl_cal.sv` as it stands. `make flow` runs `flow/run.py`, which runs the flow through routing and the final report with its work under `build/flow`, times the final database in OpenSTA one corner a session, and prints the figures below. The bench `benches/flow.py` runs the same script and passes its figures on.

| file | contents |
|---|---|
| `flow/run.py` | runs the flow and OpenSTA, reads their reports, prints the figures |
| `flow/sta.tcl` | one corner's timing of `6_final.odb` with the flow's own SPEF and SDC |
| `flow/wl_cal/config.mk` | design, corners, floorplan, repair and routing settings |
| `flow/wl_cal/constraint.sdc` | clock, derates and port constraints |
| `flow/wl_cal/clock_gates.tcl`, `clock_gate.v` | synthesis hook that maps the RTL's clock gates to the kit's ICG |
| `flow/wl_cal/post_cts.tcl` | timing repair after the clock tree, with the SDC read again |

## Clock gates

The RTL writes each of its three clock gates as a latch that is open while the clock is low, followed by an AND with the clock. The stock synthesis would map these to `dlxtn` and `and2`, which CTS and OpenSTA treat as a latch and a logic gate on the clock. The hook runs before synthesis and replaces each pair with `sky130_fd_sc_hd__dlclkp_1` by Yosys's `extract`, with `clock_gate.v` as the pattern. It fails when a latch is left over. Synthesis names each gate after the clock it drives, with the cell type after a backslash (`gclk\sky130_fd_sc_hd__dlclkp_1`).

## Constraints

- `clk` has a period of 1.8182 ns (550 MHz).
- Every cell and net delay is derated by 0.95 early and 1.05 late.
- `ref` and `en` are asynchronous to `clk` and enter through their own synchronisers. Their paths are bounded to one period and have no hold check.
- `target` may change only while `en` is low, and `start_q` first feeds a window five cycles after `en` rises. Its paths are given four periods and no hold check.
- Output delays are 20% of the period, counted from the mean clock arrival at the registers once the tree is built.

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

The last full run took 11.5 minutes on two threads, about 8 of them in detailed routing. Its cells cover 5,560 um^2, 63% of the core.

| figure | value | corner |
|---|---|---|
| `period_ns` | 1.8182 | |
| `derate_pct` | 5 | |
| `setup_slack_ns` | -1.4553 | slow (fast: +0.760) |
| `hold_slack_ns` | 0.1600 | fast (slow: +0.371) |
| `route_violations` | 0 | |

Setup is not met at the slow corner, and the flow cannot meet it without a change to the RTL. The enable of each clock gate comes from registers that sit below the gate in the tree, so the path loses all of the tree between the gate's clock pin and those registers. The worst path starts at `done`, clocked by `sar_clk`, and ends at the clock-gating check of the `gclk` gate:

| stage | delay (ns) | arrival (ns) |
|---|---|---|
| `clk` port, `clkbuf_0_clk`, `clkbuf_1_0__f_clk` | 0.746 | 0.746 |
| `gclk` gate (dlclkp_1) | 0.480 | 1.226 |
| `clkbuf_0_gclk`, `clkbuf_1_1__f_gclk` | 0.628 | 1.854 |
| `sar_clk` gate (dlclkp_1) | 0.362 | 2.217 |
| `clkbuf_0_sar_clk`, `clkbuf_1_0__f_sar_clk` | 0.560 | 2.776 |
| `done` clock to output (dfrtp_1) | 0.782 | 3.558 |
| inverter (inv_2) to the gate's enable | 0.110 | 3.668 |

It is required at 2.213 ns (the next edge at the gate's clock pin, 2.493 ns, plus 0.071 ns of reconvergence pessimism, less a setup time of 0.351 ns). The `sar_clk` registers are 2.03 ns of tree below that clock pin, more than the period. The other gates fail in the same way (the `sar_clk` gate by 0.75 ns, the LFSR gate by 0.42 ns), and so do flop-to-flop paths between the gated trees (`reached` from the LFSR by 0.66 ns, `cleared` from `trial` by 0.49 ns) and `code[4]` against its output budget (0.45 ns). Thirty endpoints fail at the slow corner, with a total of -7.21 ns. The unplaced timing in `doc/notes/first-rtl-timing.md` used ideal clocks, in which this latency is zero.
