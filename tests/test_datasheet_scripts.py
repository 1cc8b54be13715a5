import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cal_trace  # noqa: E402
import plots  # noqa: E402

VDD = 1.8


def run(code_before=12, code_after=5):
    """1.80 GHz at code_before for 100 ns, then 1.90 GHz at code_after, done from 150 ns."""
    time = np.arange(0, 200e-9 + 1e-15, 5e-12)
    phase = np.where(time < 100e-9, 1.8e9 * time, 1.8e9 * 100e-9 + 1.9e9 * (time - 100e-9))
    difference = 0.5 * np.sin(2 * np.pi * phase)
    data = {"time": time, "v(tankp)": 1.8 + difference / 2, "v(tankn)": 1.8 - difference / 2,
            "v(done)": np.where(time >= 150e-9, VDD, 0.0)}
    for bit in range(5):
        code = np.where(time < 100e-9, code_before, code_after)
        data[f"v(c{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    return data


def test_trace_gives_carrier_code_and_done_of_each_slice():
    rows = cal_trace.trace(run(), VDD)
    assert len(rows) == 10
    middles, carriers, codes, done = map(np.array, zip(*rows))
    assert middles[0] == pytest.approx(10e-9) and middles[-1] == pytest.approx(190e-9)
    assert carriers[:5] == pytest.approx(1.8e9, rel=1e-4)
    assert carriers[5:] == pytest.approx(1.9e9, rel=1e-4)
    assert list(codes) == [12] * 5 + [5] * 5
    assert list(done) == [0] * 7 + [1] * 3


def test_trace_reads_the_msb_from_c4():
    codes = [row[2] for row in cal_trace.trace(run(code_before=16, code_after=1), VDD)]
    assert codes[0] == 16 and codes[-1] == 1


def test_trace_without_a_code_column_fails():
    data = run()
    del data["v(c2)"]
    with pytest.raises(ValueError, match="v\\(c2\\)"):
        cal_trace.trace(data, VDD)


def test_codes_curve_in_code_order():
    text = "fmax_ghz = 1.9\n" + "".join(f"code {code:2d}: {1.97 - code * 0.01:.6f} GHz, swing 0.6 V\n"
                                        for code in reversed(range(32)))
    curve = plots.codes_curve(text)
    assert curve[0] == pytest.approx(1.97) and curve[31] == pytest.approx(1.66)
    with pytest.raises(plots.PlotError, match="31 of the 32"):
        plots.codes_curve(text.replace("code  7:", "codex 7:"))


def test_kmod_points_keep_sign_and_order():
    text = ("trial code 16: 1.75 GHz\nvmod   +0 mV: 1.800000 GHz, x\nvmod  -35 mV: 1.799800 GHz, x\n"
            "vmod  +70 mV: 1.800400 GHz, x\nvmod   +0 mV: 1.800010 GHz, x\nvmod  -70 mV: 1.799600 GHz, x\n"
            "vmod  +35 mV: 1.800200 GHz, x\nvmod   +0 mV: 1.800020 GHz, x\n")
    points = plots.kmod_points(text)
    assert list(points[:, 0]) == [0.0, -0.035, 0.07, 0.0, -0.07, 0.035, 0.0]
    assert points[2, 1] == pytest.approx(1.8004e9)
    with pytest.raises(plots.PlotError):
        plots.kmod_points("vmod +0 mV: 1.8 GHz\n")


def test_cal_trace_table_garbled_fails():
    good = "# x\ntime_ns,carrier_ghz,code,done\n" + "".join(f"{t},1.8,12,0\n" for t in range(10, 210, 20))
    assert plots.cal_trace(good).shape == (10, 4)
    with pytest.raises(plots.PlotError):
        plots.cal_trace(good.replace("1.8,12", "1.8,x", 1))
