#!/usr/bin/env python3
"""Figures of the macro benches, from the waveforms that each deck writes into SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wlmeasure as wm  # noqa: E402

HYSTERESIS = 0.05  # V, differential, on the tank


def tank(data):
    return data["time"], data["v(tankp)"] - data["v(tankn)"]


def startup(folder, vdd):
    """The deck steps from code 31 to code 0 at 150 ns, once the tank runs."""
    data = wm.read_wrdata(folder / "startup.dat")
    time, diff = tank(data)
    en_rise = wm.rising_crossings(time, data["v(en)"], vdd / 2, 0.1 * vdd)[0]

    ratios = {}
    for code, (start, stop) in {31: (100e-9, 148e-9), 0: (200e-9, 248e-9)}.items():
        carrier = wm.frequency(time, diff, 0.0, HYSTERESIS, start, stop)
        divided = wm.frequency(time, data["v(div4)"], vdd / 2, 0.1 * vdd, start, stop)
        ratios[code] = carrier / divided
        print(f"tank_ghz_code{code} = {carrier / 1e9:.6f}")
        print(f"div_ratio_code{code} = {ratios[code]:.6f}")

    worst = max(ratios.values(), key=lambda ratio: abs(ratio - 4))
    print(f"div_ratio = {worst:.6f}")
    print(f"swing_v = {wm.peak_swing(time, diff, 100e-9, 148e-9):.6f}")
    start = wm.settle_time(time, diff, en_rise, 0.9, 100e-9, 148e-9)
    print(f"start_ns = {start * 1e9:.3f}")


BENCHES = {"startup": startup}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]](Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
