#!/usr/bin/env python3
"""Carrier and code against time from one cal run, as a small table for the datasheet's plot.

Usage: cal_trace.py CAL.dat VDD OUT.csv. CAL.dat is the cal deck's wrdata file.
Each row is one slice of SLICE: its middle, the carrier counted over it, and
the code and done at its middle.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wlmeasure as wm  # noqa: E402

SLICE = 20e-9  # s
HYSTERESIS = 0.05  # V, differential, as the benches use
BITS = ("v(c4)", "v(c3)", "v(c2)", "v(c1)", "v(c0)")


def trace(data, vdd, slice_length=SLICE):
    time = data["time"]
    for name in ("v(tankp)", "v(tankn)", "v(done)", *BITS):
        if name not in data:
            raise ValueError(f"no column {name}")
    difference = data["v(tankp)"] - data["v(tankn)"]
    rows = []
    start = time[0]
    while start + slice_length <= time[-1] + 1e-15:
        stop = start + slice_length
        middle = (start + stop) / 2
        crossings = wm.rising_crossings(time, difference, 0.0, HYSTERESIS, start, stop)
        carrier = (len(crossings) - 1) / (crossings[-1] - crossings[0]) if len(crossings) > 2 else 0.0
        levels = [np.interp(middle, time, data[name]) for name in (*BITS, "v(done)")]
        code = sum(1 << (4 - index) for index, level in enumerate(levels[:5]) if level > vdd / 2)
        rows.append((middle, carrier, code, int(levels[5] > vdd / 2)))
        start = stop
    if not rows:
        raise ValueError("the run is shorter than one slice")
    return rows


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: cal_trace.py CAL.dat VDD OUT.csv")
    source, out = Path(sys.argv[1]), Path(sys.argv[3])
    try:
        vdd = float(sys.argv[2])
        rows = trace(wm.read_wrdata(source), vdd)
    except ValueError as error:
        sys.exit(f"cal_trace: {error}")
    lines = [f"# carrier and code of {source}, written by scripts/cal_trace.py", "time_ns,carrier_ghz,code,done"]
    lines += [f"{middle * 1e9:.1f},{carrier / 1e9:.6f},{code},{done}" for middle, carrier, code, done in rows]
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
