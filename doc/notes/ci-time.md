# CI took 101 minutes on 8 cores

Seen: `.ci/run` in a clean clone of commit 7f18e72 took 6067 s, against the 60 minutes of the plan. From the run folders' file times, the five cal runs took about 50 minutes each, the nine kmod runs about 31, the three codes runs 27, the 43 startup runs about 2 and the three codestep runs 11: about 770 minutes of runs on 8 cores, beside the drawn core's configuration.

Cause: every macro bench simulates the extracted core, and a run is about 3 Newton iterations at each of about 200,000 time points a microsecond, each iteration loading about 190 MOSFETs. ngspice's `rusage` on 300 ns of the cal deck at tt, 1.80 GHz (five runs at once on this machine) split the 236 s as 153 s of device loading, 43 s of factoring with Sparse 1.3, 10 s of solving and 12 s of truncation error. Three things added to it without adding to what is measured:

- Sparse 1.3 is ngspice's default solver; KLU is built in but must be asked for.
- The seeded start-up current holds each value for 100 ps, and every step is a breakpoint after which ngspice cuts its time step to a tenth: 60,009 time points in those 300 ns against 50,029 without the source.
- The benches that hold a code or step it once (kmod, range, startup, reenable, vco) drove the bank through the five kit buffers that stand for the logic's output cells, 30 MOSFETs evaluated at every point for a code that never changes; and kmod waited 40 ns after each vmod step that reaches the varactors through 1 kohm in about a nanosecond.

Tried on the same 300 ns (or 200 ns) of the cal deck, carrier over the last 80 ns:

| change | time | carrier | kept |
|---|---|---|---|
| none (Sparse 1.3) | 236 s | 1.7516471 GHz | |
| KLU | 195 s | 1.7516471 GHz (2 Hz apart) | yes |
| `bypass=1` | 213 s | 1.7421 GHz | no, 9.5 MHz off |
| abstol 1e-10, vntol 1e-5 (200 ns) | iterations -5% | -0.30 MHz | no |
| abstol 1e-9, vntol 1e-4, chgtol 1e-13 (200 ns) | iterations -10% | -1.3 MHz | no |
| the start-up current removed | 205 s, 50,029 points | 1.7517 GHz | no: the plan starts oscillation from it |
| the current switched off at 60 ns (stop, alter, resume) | 52,021 points | 1.7517 GHz | no, below |
| the bank units of each bit merged into one (200 ns) | 119 s against 155 s | 2 kHz apart | no, below |

- Switching the current off after start-up with `stop when`, `alter` and `resume` works, but ngspice then prints "doAnalyses: Too many iterations without convergence", a message left over from the operating point's gmin stepping, into a log where that line means a failed run.
- Merging the units of a bit (their a nets into one, their b nets into one, every device kept in m) cut a quarter of the run time with the carrier 2 kHz and the swing 0.1 mV apart, but signoff refuses the netlist as no extraction of wl_vco, since its device counts no longer match the schematic's. That is signoff's check of what an extraction is, so the merge was dropped. It showed one trap that stays guarded: the kit's fixed-width poly resistors are a subcircuit inside a subcircuit and ignore an instance's m (16 copies folded into m=16 drew the current of one), so scripts/fold_parallel.py now folds only MOS devices and MIM capacitors.

Fix:

- `.option klu` in every transient deck and in kmod's decks. The noise bench keeps Sparse 1.3, since KLU gives wrong .noise results.
- The start-up current is held for 200 ps steps at 0.92 uA rms, which gives 14.7 pA/rtHz at 1.8 GHz as 1.1 uA held for 100 ps did, and stays within 0.5 dB of it from 1.6 to 2.0 GHz (benches/fixture.spice).
- The held-code benches drive the bank's pins directly. cal, codes and codestep, where codes change under the logic or a PWL, keep the kit buffers.
- kmod settles 20 ns after each vmod step, and sweeps vmod at 10 ps while its code search stays at 6 ps, since the gain is a difference of carriers (results/kmod-step: -0.04% and -0.4% against 6 ps). Listing kmod right after cal did not change signoff's order, which follows the rows.

Result: `.ci/run` took 3579 s in a clean clone of commit 2ad8aec, and 3928 s in one of commit 67367fc, which adds the model bench at three corners, the logic bench and two planted faults run after every other check (421 s). That is still over the 60 minutes, so signoff/pending keeps the row ci_time. Every bench started by the 51st minute; the last codestep run then ends at about 57 and the faults follow.

## Second round: still 65 minutes with the model bench

Seen: 3928 s for commit 67367fc (above), and 4153 s in the landing's CI of commit 2042505, which changed only docs. signoff starts the runs in the order of the rows, eight at a time, and the run folders' file times show it busy to the end: about 440 core-minutes of runs on 8 cores, of which the five cal runs are 186, kmod 92, codes 62, the 43 startup runs 44 and the model bench 26. The last codestep run ended at minute 57, and the fault phase then ran the model bench twice more (the clean tree first, then the planted fault), one after the other, 7 minutes.

Cause: as before, the time goes into each time point, which this round measured part by part. 160 ns of the cal deck at tt, 1.80 GHz, three runs at once, one thread each as signoff runs ngspice, each taking one part away:

| taken away | time | against |
|---|---|---|
| the 882 wiring capacitors of the extracted core | 85.6 s | 104.9 s |
| the five kit buffers of the logic's outputs | 93.5 s | 104.9 s |
| the start-up current after 2 ns (a 1 uA pulse instead) | 120.9 s | 132.7 s |

The wiring capacitors cost a sixth of the run: 733 of them join two signal nets, and each such coupling puts two more entries in the matrix that is factored at every iteration. The start-up current's 200 ps steps are breakpoints to the end of every run, after each of which ngspice integrates with backward Euler at a tenth of the step. The kit buffers are the logic's output cells of the plan and stay.

Fix:

- `make pex` grounds each coupling capacitor that is under 2% of the wiring capacitance of both of its nets (scripts/ground_coupling.py): its value moves to each net's capacitor to vss, so every net keeps its total, and the coupling between tankp and tankn and every coupling to vdd stay. 333 of 882 capacitors go; the largest is 2.42 fF. The macro's benches simulate build/extracted/wl_vco_reduced.spice. On the same 160 ns: 114.2 s against 133.3 s (three at once). The codes bench at tt moved every code's carrier by -0.035 to +0.102 MHz, the swing by under 1 mV and max_device_v by +0.6 mV (results/pex-reduction/codes-tt, against the CI run of 67367fc); the range bench moved code 0 by +0.1 MHz and code 31 by none (results/pex-reduction/range-tt-*). A 5% threshold, tried on the same 160 ns, moved the carrier by -0.40 MHz and saved only 2 s more, so it was not taken.
- The start-up current is a PWL through gaussian values drawn by agauss from the run's seed, 200 ps apart for the first 100 ns after time zero, then zero (benches/startup_current.spice, written by scripts/startup_current.py). Joined linearly, 1.148 uA rms gives the same 14.7 pA/rtHz at 1.8 GHz, and 16.2 and 13.2 pA/rtHz at 1.6 and 2.0 GHz (within 1 dB). The slowest start seen took 44.6 ns from en (a restart in the crossed points' reenable run at ss, 85 C, 1.62 V; 40.4 ns in CI's mismatch samples); en first rises at 5 ns. The reenable bench, which turns the tank off for 25 ns, adds a second such current from 125 ns, drawn from the same seed. Each mismatch sample still starts from its own noise. Startup at tt moved from 18.1 to 17.3 ns and its hold margin from 6.86 to 7.08 ns; reenable's margin from 6.78 to 6.36 ns.
- The model bench runs its search three trials at a time: each trial beside both trials that can follow it, so five bits take three rounds of three runs (seven runs, the same code and trials as the sequential search), with the held points on three more threads. `make model-check` at tt took 1 min 43 s, against 3.2 to 3.8 minutes for each of the fault phase's two runs in CI, and gave the same codes (transistors 11, model 12).

Result: `.ci/run` took 3523 s (58.7 minutes) in a clean clone of commit 86d8bb4 with an empty HOME, exit 0, SIGNOFF OPEN for the macro and SIGNOFF PASS for wl_vco: the macro's benches 3305 s, its faults 139 s. A second clean clone, of commit 534eefa, which changes only comments, took 3851 s (64.2 minutes; benches 3554 s, faults 194 s, cal runs 37.8 to 39.0 minutes) with every figure the same to the last digit. The machine's speed under this load moves by about 9% between runs, so CI is at the 60 minutes and not reliably under them; the row ci_time stays in signoff/pending. Under CI's full load the netlist and the start-up current gained far less than on three runs at once: the five cal runs took 35.4 to 36.5 minutes (36.8 to 38.0 before), the codes runs 20.4 to 21.6 (20.1 to 20.8), the kmod runs 7.8 to 10.2 (9.5 to 10.6), although the codes run at tt has 7% fewer time points (219,876 against 235,934 on the same netlist with the old current). The run on one core is then bound by something other than the work this round took away, most likely the memory and cache that eight ngspice runs share: 60 ns of the cal deck took 40 s alone before this round (one thread, the old netlist and current), which scales to about 28 minutes for a whole run, against 36 to 39 under the full load. The fault phase fell from 421 to 139 s. The two runs of the same benches before, 3928 and 4153 s, differed by 6%, and the two of this round by 9%.

Not tried, and what they would need (together a few minutes, less than the spread between runs): running the unit tests beside the signoff runs (about 45 s); the codestep bench without the kit buffers (a tenth of its 6 minutes, which end the run); starting kmod's sweep before 200 ns (a tenth of each kmod run, but the 0 mV drift after start-up is largest there, signoff/pending row kmod_repeat). The cal runs are fixed by the design review: a reference already high at arming puts the first window 400 ns after the first edge, and every figure needs 6 ps steps. The drawn core's configuration simulates signoff's own, unfolded extraction of wl_vco (758 devices) in its vco bench at three corners and again under its tail fault, about 6 minutes a run beside the macro's first minutes; giving it the project's folded netlist would need its tail fault to be caught by the swing and not by the netlist check against the schematic.

## Third round: the drawn core's configuration and the cheap runs

Seen: 3523 and 3851 s for the same tree (second round), at the 60 minutes and not reliably under them. The review of the drawn core (design review row 23) counted about 440 core-minutes of macro benches, 18 for the vco bench of the drawn core's configuration and 24 for the flow, which is still to join.

Cause, measured on the tree of commit a1714aa (results/ci-time, with the commands):

- The drawn core's configuration simulated Magic's extraction as signoff writes it, 758 device lines. Its vco bench took 4 min 13 s at tt (`signoff sim signoff/wl_vco.toml vco --corner tt`), and the same deck on that netlist folded by scripts/fold_parallel.py took 42 s with the same swing (0.609808 and 0.609803 V at code 31). CI ran it six times, at three corners and again under the tail fault, beside the macro's first runs, so the cal runs that set CI's floor shared the cores with them.
- The startup and vco decks saved every node of the circuit. 140 ns of startup at tt took 47.7 s as written and 41.5 s with its five probes saved, on the same 15,517 time points.
- A whole cal run at tt takes 29.4 minutes with one or two other runs on the machine: 428,098 time points, 3.03 Newton iterations a point, two thirds of the time in device loading (cal-tt-rusage.txt). It is 35 to 39 minutes under CI's full load.

The review's three candidates:

- The vco bench on a folded netlist: taken, below.
- kmod's five code trials: 2 of kmod's 7.8 minutes at tt alone, 23 s a trial. Each trial is 45 ns at 6 ps, because the tank starts 10 to 25 ns after en at the locked corners and the decision needs 20 cycles of an absolute frequency at 80 points a cycle. No cheaper search that keeps the logic's decision rule was found, so they stay.
- Shorter holds in codes: not taken. The code changes leave a slow tail on the carrier. At ss_cold, after code 16 to code 15 (16 units off, 15 on), the carrier over 26 to 40 ns after the change, the codes bench's window, is 0.56 MHz under its value 250 ns later, and over 18 to 32 ns it is 0.89 MHz under (codes-settle-ss_cold.txt). The rows that codes judges fall on codes 0, 1, 30 and 31 at all three corners (the largest step between codes 0 and 1, the smallest between 30 and 31), where one unit changes, but a shorter hold would move every code that follows a carry. The carry's tail itself is listed in signoff/pending (codes_carry_settle).

Fix:

- signoff/wl_vco.toml simulates build/extracted/wl_vco_magic_folded.spice, Magic's extraction with its parallel fingers folded into m by `make pex` and nothing else changed, so the drawn core keeps a check on Magic's own capacitance. signoff extracts with the key set empty (`-D netlist=`), because it refuses to extract while the key names a file that does not exist yet.
- With a netlist of its own, signoff checks it against the schematic before any bench runs, and `signoff extract` stops at a mismatch, so a fault drawn in the layout alone leaves nothing to simulate. The planted tail fault is therefore the same slip made in the schematic and drawn to match: the tail's bias node netlisted as vss in cells/core.spice and the gate strip run on to the vss strap in the layout. LVS passes on it, and only the swing catches it (1 to 2 uV at every corner). It is built by `make pex`.
- startup.sp and vco.sp save only the nets that their figures read, and end at 122 ns: the code-0 window of startup and vco is 105 to 120 ns, 15 ns as the code-31 window's 13 ns, against 105 to 138 ns before.
- .ci/run prints the CPU time of `make test` (user and system) beside its wall time, which is the core-minutes that the plan asks the README to record.

Result: `.ci/run` took 2926 s (48.8 minutes) in a clean clone of commit 3021e38 with an empty HOME, exit 0, SIGNOFF OPEN for the macro (open only kmod_gain and the five flow rows) and SIGNOFF PASS for wl_vco, all four planted faults caught. `make test` used 348 core-minutes of CPU time, and the macro's run folders add up to 339 minutes (results/ci-time/run-folders-3021e38.txt): cal 137.5, kmod 74.2, codes 41.7, startup 36.1, codestep 19.3, model 11.9 (its folders' wall time, with up to six simulations at once inside), noise 7.6, range 6.0, reenable 4.1. The drawn core's configuration took 2.4 minutes with its faults. Every figure but startup's divide ratios is the same to the last digit as in the run of 86d8bb4.

The cal runs gained most, although nothing in their deck changed: 26.8 to 28.0 minutes against 35.4 to 39.0, and the codes runs 13.7 to 14.1 minutes against 20.4 to 21.6. In the rounds before, the drawn core's six long vco runs shared the machine with the macro's first eight runs, which most likely left the cal runs, which start first and set CI's floor, less than a core each; this was not measured apart. A cal run now takes about as long under CI's load as alone, so what is left is the work itself: five cal runs of 428,098 time points each fill five cores for 28 minutes, and the other benches fill the rest until the macro's benches end, 44.5 minutes after they start. The flow, about 24 core-minutes on two threads, is not in CI yet and would add about 3 minutes.

A second clean clone, of commit c50fdf8 (docs, results, signoff/pending and the tail fault's description after 3021e38), took 3190 s (53.2 minutes) with every figure the same to the last digit: 386 core-minutes of CPU time, 378 minutes of the macro's run folders, cal runs of 29.3 to 31.5 minutes, the macro's benches 2936 s and its faults 169 s (results/ci-time/run-folders-c50fdf8.txt). The two runs differ by 9%, as the two of the second round did, so the machine's speed under this load moves by that much between runs. Both are under the 60 minutes, the slower by 6.8 minutes; the flow's 3 minutes would leave under 4.

## Fourth round: the flow joins CI

Seen: `.ci/run` took 4047 s (67.5 minutes) in a clean clone of commit a928641 with an empty HOME, exit 0, SIGNOFF OPEN for the macro (open only kmod_gain) and SIGNOFF PASS for wl_vco, all four planted faults caught. `make test` used 426 core-minutes of CPU time, and the macro's run folders add up to 446 minutes (results/ci-time/run-folders-a928641.txt).

Cause, from the run folders' file times:

- The flow is one run of 15 minutes, most of it in detailed routing on two threads. signoff starts the runs in the order of the specification's rows, and the flow's rows come after those of cal, codes, kmod, startup, model and logic, so it started at minute 47.6 and ended last, at minute 62.6, six minutes after the last codestep run. Without it the spec phase would have ended near minute 56.5.
- The five cal runs took 37.4 to 38.4 minutes and the three codes runs 19.6 to 20.5, against 26.8 to 31.5 and 13.7 to 14.7 in the third round, while kmod, startup, codestep, model, noise, range and reenable, which run after them, took as long as then or less. cal's and codes' decks changed only in the converter's load, which got lighter (the port's wire and the clock gate's input as 14.9 fF, in place of a kit inverter and 2 fF; a startup run at tt took 63 s against 71 s, three at once). So the machine was most likely slower in those first 40 minutes; nothing here measured it.
- An earlier run of this round (commit 769543b) held the clock gate in transistors as the converter's load. Its codes runs took about 21 minutes too, and it was stopped at 40 minutes with the cal runs still going; a startup run at tt took 80 s with that load against 71 s with the kit inverter, so the transistor copy was taken out (doc/notes/converter-overshoot.md).

Tried: the flow with a 125 um die (core 115 um, 38% of it in cells, against 58% in the 105 um die) took 10.3 minutes beside CI's last runs, against 15.0, with setup +0.097 ns, hold +0.035 ns and no route violations (run outside the repository on a copy of this tree, not committed). With four threads instead of two, alone on the machine, it took 9.9 minutes (13.5 core-minutes), 7.5 of them in detailed routing, so more threads do not shorten it much. It is not taken in this round: its clock input would change the converter's load that every figure of the CI run above stands on, and with the flow still starting at minute 47.6 it would end near minute 58, over the budget with the fault phase.

A second clean clone, of commit 46da77d, took 3852 s (64.2 minutes) with the same figures: 416 core-minutes of CPU time, cal runs of 34.2 to 34.8 minutes and codes runs of about 17 (results/ci-time/run-folders-46da77d.txt).

Not done: the cut of at least 60 core-minutes that the plan asks for once the flow is in CI (finding 23), whose candidates are kmod's code trials, the held times in codes and a shorter flow. Until it is made CI is over its 60 minutes.

## Fifth round: kmod's windows, the flow's floorplan and the unit tests

Seen: the fourth round's runs (4047 and 3852 s) were over the 60 minutes with the flow in CI. The flow ended last, and the cal runs, which set CI's floor, took 34 to 38 minutes.

Cause, from those runs' folders:

- kmod's sweep was 1.16 us at 10 ps: 200 ns of start-up, then seven levels of 20 ns settling and a window of 200 carrier cycles. The windows were two thirds of it, and kmod's nine runs were 90 core-minutes.
- The flow spent 11.4 of its 15 minutes in detailed routing. At 58% of the core in cells the router laid 7.3 mm of met1 among the cells' pins and spent four iterations of about two minutes each on 583 met1 shorts (5_2_route.log). Its log gives the same CPU time as wall time for each iteration, so two threads did not shorten them.
- The unit tests (about a minute) ran before signoff.

Tried (results/ci-time/kmod-cycles.txt and results/ci-time/flow-floorplans.txt):

| change | effect | kept |
|---|---|---|
| kmod windows of 100 cycles (sweep 0.75 us) | gain -0.5% at tt 1.80 GHz and -0.8% at ss_cold 1.90 GHz, nonlinearity within 0.1 point, the same codes | yes |
| flow at a 115 um die, density 0.50 (48% of the core in cells) | 7.0 minutes alone, 3.8 of them routing; setup +0.077 ns, hold +0.127 ns | yes |
| flow at a 120 um die, density 0.45 | 7.9 minutes; hold +0.023 ns | no |
| flow at a 115 um die, density 0.45 | 9.3 minutes; setup -0.008 ns | no |
| flow with signals routed from met2 up (MIN_ROUTING_LAYER) | first routing iteration over 3 minutes, 2,493 violations at 125 um | no |

The code trials stay as they were (third round). Their window starts 30 ns after time zero because the frequency still moves by 0.1 to 0.3 MHz after the tank reaches full swing at 18 to 23 ns (four trials at ss_cold, tt and ff_hot in the a928641 run), and 20 cycles need 12 ns at 1.65 GHz.

Fix:

- benches/kmod.py measures each level over 100 carrier cycles, as the model bench's modulation points do. Its tests now take 240 kHz/us as the largest drift seen, where they took 40.
- flow/wl_cal/config.mk places wl_cal in a 115 um die at density 0.50. The routed clock port's wire fell from 10.7 to 3.3 fF, so benches/cal_clock.spice was made again (`make flow`, `make clock-load`), and the converter's overshoot at ff_hot rose from 2.038 to 2.046 V (doc/notes/converter-overshoot.md).
- `make test` runs pytest beside both signoff runs.

Result: `.ci/run` took 3571 s (59.5 minutes) in a clean clone of commit 645da43 with an empty HOME, exit 0, SIGNOFF OPEN for the macro (open only kmod_gain) and SIGNOFF PASS for wl_vco, all four planted faults caught. `make test` used 411 core-minutes of CPU time, and the macro's run folders add up to 412 minutes (results/ci-time/run-folders-645da43.txt): cal 181, kmod 69 (90 before), codes 54, startup 43, codestep 20, the flow 12 (15 before), model 13, noise 8, range 7 and reenable 4. The macro's benches took 3349 s and its faults 178 s. The cal runs took 36.0 to 36.5 minutes. Under CI's load the flow took 12.2 minutes against 7 alone, and it started at minute 43.4 because its rows follow the model's, so it again ended last, at minute 55.6, 2.7 minutes after the last codestep run. CI is under its 60 minutes by half a minute on this machine, which is no margin against the 9% that its speed moves between runs.

A second clean clone, of commit b570cbe, took 3942 s (65.7 minutes) with the same figures to the last digit, and with 11% more CPU time for the same work (456 core-minutes): the machine was slower, most of all after the cal runs, where startup took 55 minutes of run folders against 43 and codestep 25 against 20 (results/ci-time/run-folders-b570cbe.txt). The flow started at minute 46.2 and ended at 61.0, 2.3 minutes after the last codestep run, and the faults took 227 s against 178. Over the two runs CI is at its 60 minutes on this machine, not reliably under them. The landing's CI of commit 0dcb777, the tree of 46da77d with docs and before this round's cuts, took 3339 s, against 3852 s for that tree here.

Tried after the first run: four threads for the flow gave the same figures in 8.2 minutes with one other run on the machine (its routing iterations ran on one thread either way), and three settings of the global router's layer adjustment, run three at a time, left fewer met1 shorts but iterations of the same minute each (results/ci-time/flow-floorplans.txt). Neither was taken.

Left, with what each would need:

- The flow's place in the order. signoff starts it after the model's runs, which the specification's rows fix, so it starts near minute 43 and takes 12 minutes beside the last benches. Built ahead by `make test` beside the cal runs, as the plan has it, the bench would have to time a build that it did not make, which needs a check that the build comes from the tree's sources; the bench builds afresh instead.
- The start-up current's breakpoints. Each of its 500 points cuts ngspice's step, and every run simulates its first 100 ns under it: the 45 ns code trials of kmod and the model bench wholly, and the startup bench for most of its 122 ns. Their cost is small, though: a code trial of kmod at tt and 1.80 GHz (kmod_trial16.sp of the 645da43 run) took 8,110 time points in its 45 ns at 6 ps, 8% over the 7,500 of the step alone, so a current without breakpoints would gain at most that much of the runs under it.

## Sixth round: CI's time against a yardstick

Seen: the fifth round's clean clones took 3571 and 3942 s, and an earlier clean clone of the same tree (commit e1fcdce) took 1198 s and 131 core-minutes on another 8-core machine, with every figure the same. CI's wall time therefore says more about the machine than about the benches.

We now time one cal run at tt alone on the machine that ran CI, in the CI clone once CI has built the extracted netlist and the cosim library (`time make sim`), and count CI's work in those cal runs: its core-minutes over the cal run's minutes. At e1fcdce that was about 14 cal runs (131 core-minutes, a cal run 9.4 minutes alone).

Result: `.ci/run` took 1276 s (21.3 minutes) in a clean clone of commit 6dc6637 with an empty HOME, exit 0, SIGNOFF PASS for both configurations and all four planted faults caught. `make test` used 146 core-minutes of CPU time (8,733 s user and 52 s system), and the macro's run folders add up to 141 minutes (results/ci-time/run-folders-6dc6637.txt). The yardstick took 680 s on that machine (results/ci-time/yardstick-6dc6637.txt), so CI's work was 12.9 cal runs, against about 14 at e1fcdce. The offset bias of the modulation pair adds four devices to the extracted core and no bench, and the work did not grow. The cal runs filled five cores for the first 11.6 minutes, and the flow started at minute 14.2 and ended last, at minute 19.6.

A second clean clone, of commit 321f68d (comments, docs and a layout script that draws the same shapes), took 1381 s and 160 core-minutes on the same machine, with values.csv of both configurations the same byte for byte. A few short jobs ran beside it, and no yardstick was timed for it.

Under CI's load the longest cal run took 11.6 minutes here, against 36.5 minutes in the fifth round's run of commit 645da43, a factor of 3.1, and that run's 3571 s is 2.8 times this one's. No yardstick was timed on that machine.
