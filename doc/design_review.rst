Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. A second reading of the plan added three cases (rows 10 to 12). The table keeps each failing case, how it was settled in the design, and the test or run that covers it. A run named here is a bench of ``signoff/wrasse_lock.toml``; "not built yet" means the part that would cover the case is still in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 1
     - high
     - The kit moves a MIM unit by -13.9% (cap low) and +15.2% (cap high), so with the first frequency plan code 31 at ff_hot sits above 1.66 GHz and the code-0 step at ss_cold exceeds 18 MHz.
     - Bank re-centred (3 nH, code 0 near 1.953 GHz and code 31 near 1.615 GHz at tt). The fixed part of the tank is pfet accumulation capacitance, which moves by under 1% over the corners where MIM and VPP capacitors move by 12 to 22% (checked at 1.8 GHz in ngspice, see doc/notes/fixed-capacitance.md).
     - ``codes`` at tt, ss_cold and ff_hot (rows range_top, range_bottom, code_step, monotonic); ``make sweep-codes`` recorded in results/sweep-codes.
   * - 2
     - high
     - The swing of an NMOS pair is (2/pi) I Rp, so 2.5 mA gives only 0.40 V at code 31 before switch loss.
     - Tail of 3.5 mA (140 fingers of the 25 uA reference). The old cap of 0.35 V above vdd is replaced by a device check.
     - ``codes`` prints min_swing_v (row swing) and max_device_v (row device_voltage) at every corner.
   * - 3
     - high
     - The model row allows 8 MHz, less than one code step, and one count of ref-to-div4 phase flips a code in about a third of runs.
     - model.carrier_error_mhz compares the model's frequency at the transistors' code with the transistors' carrier, and model.code_error keeps the one-code allowance. The model's own search replays the cal run's reference phase.
     - ``model`` at tt, ss_cold and ff_hot (rows model_code and model_carrier); ``logic`` puts code 12 half a count below 1.80 GHz and raises en at four phases, which end on code 12 and on code 11, both accepted; ``make model-check`` catches the planted fault top_bank_bits_swapped through model_carrier.
   * - 4
     - high
     - A registered end-state detector behind a flag makes reached mean target + 1 or + 2 edges, so 1.80 GHz can end 31.8 MHz high.
     - The LFSR start state counts the detector's latency, so reached means exactly target or more div4 cycles in the window.
     - tests/rtl/tb_wl_cal.sv runs windows of exactly target - 1, target and target + 1 cycles for every target from 5 to 255 (``make unit``; 5 cycles is the shortest window that the routed logic's pipeline counts exactly, doc/notes/routed-logic-timing.md), and ``logic`` runs them at 170, 180 and 190 on an ideal clock.
   * - 5
     - medium
     - A ref already high at arming looks like a rising edge after reset, so window 1 is short and the MSB is cleared at 1.70 GHz.
     - A window opens only on a low-to-high change of the synchronised ref seen after arming.
     - tests/rtl/tb_wl_cal.sv (ref high at arming, and en phase swept over one ref period in 16 steps); ``cal`` has ref high at arming at every carrier and corner.
   * - 6
     - medium
     - A DC-coupled clock pair at the tank's common mode is in triode at 1.62 V and -40 C.
     - Both dividers take their clock through 206 fF MIM capacitors, biased 0.45 V below vdd by a poly resistor carrying one reference finger. A source follower giving vdd less one Vgs was tried and gave only 0.74 V at ss_cold.
     - ``startup`` at every corner and startup_mismatch at ss_cold, -40 and 85 C; ``cal`` at ss_cold.
   * - 7
     - medium
     - A dead tank leaves the first divider self-oscillating, and its kickback makes zero crossings read div_ratio 4.00.
     - ``startup`` counts tank cycles from differential crossings with 50 mV of hysteresis, so a dead tank gives no frequency and the run fails.
     - The measurement's dead-tank test in tests/test_wlmeasure.py, and the planted fault tail_gate_grounded of signoff/wl_vco.toml, caught by vco_swing.
   * - 8
     - medium
     - Trapezoidal integration lowers an LC frequency by (w h)^2/12, 2.4 MHz at 50 points a cycle.
     - Every absolute frequency is measured with a fixed 6 ps step (80 points a cycle at 2.08 GHz). ``kmod`` searches its code at 6 ps and sweeps vmod at 10 ps, since the gain is a difference of carriers, which the step scales by only 1 - (w h)^2 / 4. ``kmod`` repeats 0 mV at the end.
     - ``make timestep`` on the extracted core of the tree that adds these records: codes at tt with 3 ps moved every code by +0.32 to +0.48 MHz (results/timestep-codes/comparison.txt). cal at tt and 1.80 GHz with 3 ps, now that the deck merges breakpoints closer than 0.1 fs, ended on the same code 12 as with 6 ps, 0.18 MHz apart (results/timestep-cal and results/timestep-cal-6ps). ``kmod`` sweeps its levels in an order that keeps a linear or quadratic drift out of the gain, and prints repeat_khz and drift_khz_per_us. Its sweep at 10 ps against 6 ps moved the gain by -0.04% at tt, 1.80 GHz and -0.4% at ff_hot, 1.70 GHz (results/kmod-step).
   * - 9
     - medium
     - The CI estimate left out the planted-fault phase.
     - The faults run after every other check. The one that moves a model figure (top_bank_bits_swapped) is caught by ``make model-check`` at tt alone, and the logic fault (logic_decision_inverted) reruns only the Icarus bench. CI's wall time is recorded in the README at each landing.
     - README, CI wall time.
   * - 10
     - high
     - The dividers run free while en is low. If the logic arms 16 ns after en and ref rises at 20 ns, window 1 counts a divider still at its own frequency, the MSB is cleared at 1.70 GHz and the carrier ends about 65 MHz high.
     - wl_endelay holds the logic's en low until an amplitude detector on the tank trips (95 to 140 mV a side) and a ramp from ibias adds 5 to 8 ns, without counting div4. It releases the logic at once when en falls and starts again from zero. The first version, a poly resistor and MIM, was too short at ss with res and cap low (doc/notes/reset-hold.md).
     - ``cal`` puts the first ref edge 20 ns after en at every carrier and corner; ``startup`` prints hold_margin_ns, the hold less the start-up time (row reset_hold), including the mismatch runs; ``reenable`` prints it after en falls for 25 ns and rises again (row reset_rehold); crossed points and mismatch runs in results/reset-hold.
   * - 11
     - high
     - Off bank switches with drain and source pulled to vdd see about 2.4 V from gate to drain at ff_hot, and no row fails on it.
     - Off units are pulled to vdd/2 through 100 kohm by a driver powered from the vdd/2 tap of a ladder, and on units to a 3% tap, so an off switch sees about 1.4 V by hand and an on switch stays under 1.98 V with ripple. In the codes bench at ff_hot the worst pair is a fixed capacitor at 1.972 V, so every bank switch stays below that.
     - ``codes`` prints max_device_v over gate-source, gate-drain and drain-source of the pair, tail, enable switch, bank switches, fixed capacitors, varactors, buffer pair and first divider; row device_voltage fails above 1.98 V.
   * - 12
     - high
     - Start-up runs only at code 31, so a divider that drops edges above 1.85 GHz at ss and 1.62 V passes every row, and 1.90 GHz then ends 43 MHz high.
     - ``startup`` steps from code 31 to code 0 once the tank runs and reports the div_ratio farther from 4, in the mismatch runs too.
     - ``startup`` (rows startup and startup_mismatch).

Review of the first landing
---------------------------

The landed schematic was simulated at the locked corners and at crossed points of supply and temperature, and the amended plan was read again for faults at limits, mode changes and budgets. Rows 13 to 19 keep those cases.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 13
     - high
     - Code 31 until 80 ns, then code 0. At ss_cold the pfet passing vmid to the bit-4 switch nodes had its body at vdd and stayed off, so code 0 read 11 MHz under the same code biased from the operating point. At tt and ff_hot vmid sagged when 16 units turned off, and the carrier climbed for 600 ns.
     - voff and von come from their own 220 uA divider with 1.8 pF on each tap and bias no varactor. The off drivers are low-threshold pfets with their well at voff, because the standard pfet's threshold of about 1 V at ss and -40 C is close to the 1.07 V of drive that voff (0.66 vdd) leaves them (doc/notes/tank-bias.md, doc/notes/off-driver-threshold.md).
     - ``codestep`` (31 to 0 at 80 ns, 0 to 31 at 480 ns), project row code_settle: at most 1 MHz between 100 ns and 370 ns after each change, at every corner.
   * - 14
     - high
     - Every capacitor on the tank was biased from vdd. At ff, 85 C, 1.62 V code 31 gave 1.672 GHz, and at ss, -40 C, 1.98 V code 0 gave 1.9225 GHz.
     - The varactors' tank sides sit at vcm, the common mode of vmodp and vmodn, copied onto a low-impedance node by the bias loop (doc/notes/vcm-drift.md). The fixed capacitors' wells sit at vdd - 1.35 V, set by a loop that holds a resistor at vcm and copies its current into 1.5 times the resistance from vdd. Bank trimmed again for the new corner spread.
     - ``range`` (codes 0 and 31 held) with project rows range_top_hv (ss_cold at 1.98 V) and range_bottom_lv (ff_hot at 1.62 V); supply pushing recorded in results/supply-pushing; crossed points in results/crossed.
   * - 15
     - high
     - Swing at code 31 was 0.397 V at ss, 1.70 V, 85 C.
     - Tail 4 mA (40 fingers of 8 um).
     - ``range`` project row swing_slow_hot (ss_cold at 85 C and 1.62 V); results/crossed.
   * - 16
     - high
     - cal takes 30 CPU minutes a run and kmod 15, and extraction writes one line per drawn device, about 700 for the core.
     - The tail, reference and enable switch are drawn as 8 and 10 um fingers. The accumulation capacitors and varactors keep 5 um fingers for their gate Q (doc/notes/wide-fingers.md), so the extracted core has 758 devices. The macro's benches simulate it with parallel fingers folded into m by scripts/fold_parallel.py (235 lines), which keeps every device and capacitance, and with the coupling capacitors under 2% of both of their nets grounded by scripts/ground_coupling.py (882 capacitors into 549, every net's total kept; results/pex-reduction). Long benches set minutes.
     - Extracted device count in doc/layout.md and in the output of ``make pex``; CI wall time in the README: 101 minutes at commit 7f18e72, 3579 s at 2ad8aec after KLU, the 200 ps start-up current and the direct code drive (doc/notes/ci-time.md), 3928 s at 67367fc with the model and logic benches and their faults; 3523 s at 86d8bb4 and 3851 s at 534eefa (comments only) after grounding the small coupling capacitors, stopping the start-up current after 100 ns and running the model bench's search three trials at a time; 2926 s at 3021e38 and 3190 s at c50fdf8 (row 23); 4047 s at a928641 with the flow in CI, over the budget (row 23).
   * - 17
     - high
     - A re-trim on the extracted core would treat the tank wiring as fixed, while each bank unit adds about 2 fF on its switch node and Magic's wiring moves by -15% to +30% between its styles.
     - Tank wiring cut from 396 to 121 fF a side once the MIM overlap that Magic counts twice is taken out (doc/notes/tank-wiring.md, signoff/pending row mim_overlap_extraction). Re-trimmed on that netlist in both the fixed part and the unit (6.24 um), and the fixed part again to centre the range rows on the wiring's spread (4.555 um fingers, doc/notes/wiring-spread-trim.md).
     - ``make wiring-spread`` (range with the tank wiring scaled by 0.85 and 1.30), recorded in results/wiring-spread and run again on this tree: code 0 at ss, -40 C, 1.62 V is 1.9429 GHz at x1.30 and code 31 at ff, 85 C, 1.62 V is 1.6578 GHz at x0.85.
   * - 18
     - medium
     - A layout fault aimed at codes voids its run, because codes reads inner nets of wl_vco.
     - The layout fault aims at lvs of wl_vco, and the tail fault, the same slip in the schematic and the drawing so that LVS passes, at vco_swing, whose bench reads only top-level nets.
     - [[fault]] entries of signoff/wl_vco.toml.
   * - 19
     - medium
     - The reset hold was an RC of a poly resistor and a MIM: about 33 ns with ss devices and res and cap low at 1.62 V, against about 40 ns for the slowest mismatch start; and a 25 ns low on en released the logic 0.2 ns after en returned.
     - wl_endelay releases the logic on the tank's own amplitude, through a peak detector that trips far above a dead tank's divider kickback, and a short ramp that en clears at once.
     - ``startup`` (row reset_hold, with mismatch) and ``reenable`` (row reset_rehold); results/reset-hold and results/crossed.

Review of the drawn core, the model and the routed logic
--------------------------------------------------------

Held with the core drawn, the model built and the logic routed. Cases the benches do not name were simulated on the extracted core, the modulation varactor's C-V curve was run at the three corners, and the RTL, flow and tank were read against the kit's Liberty tables for faults at limits, mode changes and budgets. Rows 20 to 24 keep those cases.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 20
     - high
     - Routed wl_cal at 550 MHz had -1.455 ns of setup slack at ss, -40 C, 1.60 V on 30 endpoints. Its three clock gates are cascaded, and each takes its enable from registers clocked below it: done reaches the gclk gate 3.67 ns after the clock port against 2.21 ns required, because 2.03 ns of tree lie between that gate and done's register.
     - One clock gate, the first cell of the tree, stops the logic after done; its enable is a two-cycle path with its reason in flow/wl_cal/constraint.sdc: once trial is zero, every register that reaches code or done has its next state equal to its state. The LFSR runs on every edge and a sticky flag keeps its end state; the SAR's clock gate became decision pulses registered a cycle ahead (doc/notes/routed-logic-timing.md).
     - ``flow`` in ``signoff/wrasse_lock.toml`` (rows flow_period, flow_derate, flow_setup, flow_hold and flow_route); ``logic`` forces the gate open for 16 edges after done, across which code and done hold, and checks that no edge passes once it is released.
   * - 21
     - high
     - kmod_gain is 2.67 MHz/V at ff_hot and 1.70 GHz and 7.35 MHz/V at ss_cold and 1.90 GHz. The modulation pair sits at the foot of its accumulation edge, where the varactor's slope averaged over the swing moves by 2.4 over the corners, while the cube law leaves room for 1.9.
     - The pair is biased on its accumulation edge at Vgw = +0.225 V: the p side's gate and the n side's well sit vcm/4 off x, each from half of the loop's current vcm/rx copied into one unit of rx, and the two copies' currents cancel at x. The pair went from six fingers a side to five, and the accumulation capacitors from 4.555 to 4.545 um for the tank's new rest capacitance. The C-V record gave the offset: at the swing that the pair sees on the extracted core (0.29 to 0.40 V peak) the spread over the nine points is 2.83 at the foot and 1.36 at +0.225 V (doc/notes/kmod-gain-low.md, attempt 4).
     - ``make varactor-cv`` (results/varactor-cv, with the swing in swing.txt). ``kmod`` at every corner (rows kmod_gain and kmod_linearity): 4.39 to 5.82 MHz/V and 1.11 to 1.87% on commit 8a17bbc (results/kmod-edge), and the CI run in the README. ``make kmod-crossed`` at each process with the supply and temperature at both ends (results/kmod-crossed). The range rows again on the new core: ``codes`` and ``range`` in CI, ``make wiring-spread``, ``make supply-pushing`` and ``make crossed``.
   * - 22
     - high
     - An enable mux in place of the SAR's clock gate does not fit at the slow corner: a flop's falling Q, an a21o, a mux2 and setup take 2.50 ns with the 5% derate, against the 1.818 ns period.
     - Each code and trial bit's next state is one and-or of its own output and two pulses registered a cycle ahead, and bits that reset to one are stored inverted. The routed run showed that an or2 or and2 after a flop also misses at this corner (0.53 to 0.65 ns to a falling output), so synthesis maps with the slow library, registers whose polarity is free are stored as inverting gates make them, the end-state compare is registered in groups of at most three bits, and registers that the search loads before reading them have no reset (doc/notes/routed-logic-timing.md).
     - ``flow`` at the slow corner (row flow_setup).
   * - 23
     - high
     - CI does not stay under 60 minutes once the flow joins it: about 440 core-minutes of macro benches, 24 for the flow and 18 for the vco bench of the drawn core, before a fault phase of 2 to 3 minutes.
     - The drawn core's configuration simulates Magic's extraction with its parallel fingers folded into m (42 s a vco run against 4 minutes 13 s at tt, the same swing), and its tail fault is the same slip in the schematic and the drawing, which only the swing catches. startup and vco save only the nets they read and end at 122 ns. Not taken, with the reasons in doc/notes/ci-time.md: shorter holds in codes (after code 16 to 15 at ss_cold the carrier is still 0.56 MHz from settled in the bench's window), and fewer code trials in kmod. The flow joined CI as a bench of the macro's configuration. kmod then measured each vmod level over 100 carrier cycles in place of 200 (90 to 69 minutes of run folders, gain within 1%), the flow placed wl_cal in a 115 um die at density 0.50 (15 to 12 minutes under CI's load), and the unit tests ran beside signoff (doc/notes/ci-time.md, fifth round). The flow still starts at about minute 43, after the model's rows, and ends last.
     - CI in clean clones with an empty HOME: 2926 s at commit 3021e38 (348 core-minutes of CPU time, 339 minutes of the macro's run folders) and 3190 s at c50fdf8 (386 and 378), the same figures; with the flow in it, 4047 s at a928641 (426 and 446), over the budget, and 3571 s at 645da43 (411 and 412), under it by half a minute, and 3942 s at b570cbe (456 and 452) with the same figures on a slower machine, over it (README, results/ci-time). With the modulation pair on its edge, 1276 s at 6dc6637 (146 core-minutes, 141 of run folders), SIGNOFF PASS for both configurations; one cal run at tt alone took 680 s on that machine, so CI's work was 12.9 cal runs (README, results/ci-time, doc/notes/ci-time.md, sixth round).
   * - 24
     - medium
     - A two-cycle setup exception alone moves the hold check to the next edge, giving -1.1 ns of hold at the fast corner, and each delay cell added for it costs about 1.1 ns at the slow corner.
     - set_multicycle_path 1 -hold stands beside 2 -setup, and the SDC says what the edge after done does at each corner.
     - ``flow`` at the fast corner (row flow_hold).
