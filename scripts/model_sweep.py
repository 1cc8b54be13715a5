#!/usr/bin/env python3
"""Calibrate the model at every target and sweep its modulation line, from the model bench's fitted parameters.

Usage: model_sweep.py RUNS OUT. RUNS holds the model bench's run folders
(build/record/.../spec/model), one a corner, each with its model_params.txt.
OUT gets one table of the targets and one of the modulation lines per corner.
"""
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import wlmeasure as wm  # noqa: E402

TARGETS = range(170, 191)
CARRIERS = (170, 180, 190)
LEVELS = np.linspace(-0.070, 0.070, 15)  # V, differential vmod


class SweepError(Exception):
    pass


def corner_of(folder):
    return folder.name.split("_ftarget")[0]


def run(image, folder, *plusargs):
    done = subprocess.run(["vvp", "-n", str(image), f"+model_params={folder / 'model_params.txt'}", *plusargs],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"the model run {' '.join(plusargs)} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def sweep(image, folder):
    targets = []
    for target in TARGETS:
        found = model.read_printed(run(image, folder, f"+target={target}", f"+ref_phase_ns={model.REF_PHASE_NS}"),
                                   ("code", "carrier_ghz", "done_us"))
        targets.append((target, int(found["code"]), found["carrier_ghz"], found["done_us"]))
    lines = []
    for carrier in CARRIERS:
        code = next(code for target, code, _, _ in targets if target == carrier)
        frequencies = [model.read_printed(run(image, folder, f"+hold_code={code}", f"+vmod={level:.6f}"),
                                          ("carrier_ghz",))["carrier_ghz"] * 1e9 for level in LEVELS]
        fit = wm.line_fit(LEVELS, frequencies)
        lines.append((carrier, code, fit.slope / 1e6, fit.nonlinearity_pct))
    return targets, lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: model_sweep.py RUNS OUT")
    runs, out = map(Path, sys.argv[1:])
    folders = sorted(path.parent for path in runs.glob("*/model_params.txt"))
    if not folders:
        sys.exit(f"model_sweep: no model_params.txt under {runs}")
    out.mkdir(parents=True, exist_ok=True)
    summary = ["| corner | worst carrier error, 1.70 to 1.90 GHz | slowest done | gain at 1.70 / 1.80 / 1.90 GHz "
               "| nonlinearity at 1.70 / 1.80 / 1.90 GHz |", "|---|---|---|---|---|"]
    try:
        with tempfile.TemporaryDirectory(prefix="model-sweep-") as work:
            image = Path(work) / "model.vvp"
            sources = [str(ROOT / source) for source in model.MODEL_SOURCES]
            built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
            if built.returncode != 0:
                raise SweepError(f"iverilog failed: {built.stderr.strip()[:400]}")
            for folder in folders:
                corner = corner_of(folder)
                targets, lines = sweep(image, folder)
                rows = ["| target | code | carrier | error | done |", "|---|---|---|---|---|"]
                rows += [f"| {target * 10} MHz | {code} | {carrier:.6f} GHz | {(carrier * 1e3 - target * 10):+.2f} MHz "
                         f"| {done:.3f} us |" for target, code, carrier, done in targets]
                rows += ["", "| carrier | code | gain | nonlinearity |", "|---|---|---|---|"]
                rows += [f"| {carrier * 10} MHz | {code} | {gain:.3f} MHz/V | {linearity:.3f}% |"
                         for carrier, code, gain, linearity in lines]
                (out / f"{corner}.md").write_text(f"Model at {corner}, parameters from {folder}\n\n" + "\n".join(rows) + "\n")
                worst = max((abs(carrier * 1e3 - target * 10), target) for target, _, carrier, _ in targets)
                slowest = max(done for *_, done in targets)
                summary.append(f"| {corner} | {worst[0]:.2f} MHz at {worst[1] * 10} MHz | {slowest:.3f} us | "
                               + " / ".join(f"{gain:.2f}" for _, _, gain, _ in lines) + " MHz/V | "
                               + " / ".join(f"{linearity:.3f}" for *_, linearity in lines) + "% |")
    except (SweepError, model.BenchError, ValueError, StopIteration) as error:
        sys.exit(f"model_sweep: {error}")
    (out / "summary.md").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
