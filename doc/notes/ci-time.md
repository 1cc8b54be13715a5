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
