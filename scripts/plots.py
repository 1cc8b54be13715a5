#!/usr/bin/env python3
"""The datasheet's plots, from recorded results.

Usage: plots.py RESULTS OUT. RESULTS holds codes-CORNER.log (the codes bench's
post output), kmod-tt-17.log, -18 and -19 (the kmod bench's log at tt, 1.70 to 1.90 GHz) and
cal-trace.csv (scripts/cal_trace.py); OUT gets codes.png, calibration.png and
modulation.png.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODE_LINE = re.compile(r"^code\s+(\d+): ([0-9.]+) GHz", re.M)
KMOD_LINE = re.compile(r"^vmod\s+([-+]\d+) mV: ([0-9.]+) GHz", re.M)
SIZE = (6.0, 3.4)


class PlotError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None


def codes_curve(text):
    """Carrier in GHz against code, 0 to 31, from the codes bench's post output."""
    found = {int(code): float(carrier) for code, carrier in CODE_LINE.findall(text)}
    if sorted(found) != list(range(32)):
        raise PlotError(f"{len(found)} of the 32 codes")
    return np.array([found[code] for code in range(32)])


def kmod_points(text):
    """vmod (V) and carrier (Hz) of each window of the kmod sweep, in sweep order."""
    points = [(int(level) / 1e3, float(carrier) * 1e9) for level, carrier in KMOD_LINE.findall(text)]
    if len(points) != 7:
        raise PlotError(f"{len(points)} modulation windows, not 7")
    return np.array(points)


def cal_trace(text):
    rows = [line.split(",") for line in text.splitlines() if line and not line.startswith(("#", "time"))]
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise PlotError("a row of the trace is not numbers") from None
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 10:
        raise PlotError("the trace needs at least 10 rows of time, carrier, code and done")
    return table


def plot_codes(results, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axis.plot(range(32), codes_curve(read(results / f"codes-{corner}.log")), marker=".", label=corner)
    axis.axhspan(1.70, 1.90, color="0.9", label="targets")
    axis.set(xlabel="code", ylabel="carrier (GHz)", title="Carrier against code, extracted core, vfine 0.9 V")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "codes.png", dpi=100)


def plot_calibration(results, out):
    table = cal_trace(read(results / "cal-trace.csv"))
    running = table[:, 1] > 0
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(table[running, 0] / 1e3, table[running, 1], color="tab:blue")
    axis.axhline(1.80, color="tab:blue", linestyle=":")
    axis.set(xlabel="time from start (us)", ylabel="carrier (GHz)", title="Calibration at tt onto 1.80 GHz")
    code = axis.twinx()
    code.step(table[:, 0] / 1e3, table[:, 2], where="mid", color="tab:orange")
    code.set_ylabel("code", color="tab:orange")
    done = table[table[:, 3] > 0, 0]
    if len(done):
        axis.axvline(done[0] / 1e3, color="0.5", linestyle="--")
    figure.tight_layout()
    figure.savefig(out / "calibration.png", dpi=100)


def plot_modulation(results, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for target in ("17", "18", "19"):
        points = kmod_points(read(results / f"kmod-tt-{target}.log"))
        offset = (points[:, 1] - points[points[:, 0] == 0, 1].mean()) / 1e3
        # the line of the bench's gain: the five levels between the first and last 0 mV
        slope, intercept = np.polyfit(points[1:6, 0], offset[1:6], 1)
        label = f"{int(target) / 10:.2f} GHz, {slope / 1e3:.2f} MHz/V"
        line = axis.plot(points[:, 0] * 1e3, offset, "o", label=label)
        axis.plot([-70, 70], [slope * -0.07 + intercept, slope * 0.07 + intercept], color=line[0].get_color())
    axis.set(xlabel="vmodp - vmodn (mV)", ylabel="carrier less 0 mV (kHz)",
             title="Modulation at tt, extracted core, drift not removed")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "modulation.png", dpi=100)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RESULTS OUT")
    results, out = map(Path, sys.argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_codes(results, out)
        plot_calibration(results, out)
        plot_modulation(results, out)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
