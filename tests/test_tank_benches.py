import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from test_bench_post import VDD, NS, figures, garble, grid, sine, sine_grid, tank_columns, write_wrdata  # noqa: E402

COLUMNS = ["v(tankp)", "v(tankn)"]


def write_tank(path, time, diff):
    columns = tank_columns(diff)
    write_wrdata(path, time, {name: columns[name] for name in COLUMNS})


# RANGE ENDS

def held_code(frequency, amplitude, stop=100 * NS, onset=20 * NS):
    periods = int((stop - onset) * frequency) - 1
    time = grid(np.arange(0, stop + 0.5 * NS, 1 * NS), sine_grid(onset, frequency, periods))
    return time, sine(time, onset, frequency, periods, amplitude)


def write_range(folder, code0=(1.95e9, 0.8), code31=(1.6e9, 0.5)):
    write_tank(folder / "range0.dat", *held_code(*code0))
    write_tank(folder / "range31.dat", *held_code(*code31))
    return folder


def test_range_prints_the_ends(tmp_path, capsys):
    post.range_ends(write_range(tmp_path), VDD)
    printed = figures(capsys.readouterr().out)
    assert printed["fmax_ghz"] == pytest.approx(1.95, abs=1e-6)
    assert printed["fmin_ghz"] == pytest.approx(1.6, abs=1e-6)
    assert printed["min_swing_v"] == pytest.approx(0.5, abs=1e-5)


@pytest.mark.parametrize("swing_0, swing_31, lowest", [(0.45, 0.7, 0.45), (0.7, 0.45, 0.45)])
def test_range_takes_the_lower_swing(tmp_path, capsys, swing_0, swing_31, lowest):
    post.range_ends(write_range(tmp_path, (1.95e9, swing_0), (1.6e9, swing_31)), VDD)
    assert figures(capsys.readouterr().out)["min_swing_v"] == pytest.approx(lowest, abs=1e-5)


def test_range_measures_the_end_of_a_longer_hold(tmp_path, capsys):
    write_tank(tmp_path / "range0.dat", *held_code(1.95e9, 0.8, stop=200 * NS))
    write_tank(tmp_path / "range31.dat", *held_code(1.6e9, 0.5, stop=200 * NS))
    post.range_ends(tmp_path, VDD)
    assert figures(capsys.readouterr().out)["fmax_ghz"] == pytest.approx(1.95, abs=1e-6)


def test_range_too_short_a_run_fails(tmp_path):
    write_tank(tmp_path / "range0.dat", *held_code(1.95e9, 0.8, stop=80 * NS))
    write_tank(tmp_path / "range31.dat", *held_code(1.6e9, 0.5))
    with pytest.raises(ValueError):
        post.range_ends(tmp_path, VDD)


def test_range_needs_both_codes(tmp_path):
    write_range(tmp_path)
    (tmp_path / "range31.dat").unlink()
    with pytest.raises(ValueError):
        post.range_ends(tmp_path, VDD)


@pytest.mark.parametrize("kind", ["number", "column"])
def test_range_garbled(tmp_path, kind):
    write_range(tmp_path)
    garble(tmp_path / "range0.dat", kind)
    with pytest.raises(ValueError):
        post.range_ends(tmp_path, VDD)


# CODE CHANGES
# The carrier is built from its phase, with the frequency held in steps, so each
# window of the measurement sees one known frequency.

def stepped_carrier(steps, stop=880 * NS, points=64, amplitude=0.6):
    """steps: (start time, frequency) pairs from time 0."""
    top = max(frequency for _, frequency in steps)
    time = np.arange(0, stop, 1 / (points * top))
    frequency = np.zeros_like(time)
    for start, value in steps:
        frequency[time >= start] = value
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    return time, amplitude * np.sin(2 * np.pi * phase)


def settling_steps(first_mhz, second_mhz, low=1.6e9, high=1.95e9):
    """Code 0 from 80 ns and code 31 from 480 ns, each off its settled value by the given MHz until 300 ns into the hold."""
    return [(0.0, low), (80 * NS, high + first_mhz * 1e6), (380 * NS, high),
            (480 * NS, low + second_mhz * 1e6), (780 * NS, low)]


@pytest.mark.parametrize("first_mhz, second_mhz, worst", [(3.0, 1.0, 3.0), (1.0, 3.0, 3.0), (-2.5, 0.5, 2.5)])
def test_code_settling_takes_the_worse_change(tmp_path, capsys, first_mhz, second_mhz, worst):
    write_tank(tmp_path / "codestep.dat", *stepped_carrier(settling_steps(first_mhz, second_mhz)))
    post.code_settling(tmp_path, VDD)
    out = capsys.readouterr().out
    assert figures(out)["settle_mhz"] == pytest.approx(worst, abs=0.02)
    assert f"code 31 to 0: {(1.95e9 + first_mhz * 1e6) / 1e9:.6f} GHz after 100 ns, 1.950000 GHz" in out
    assert f"{-first_mhz:+.3f} MHz" in out


def test_code_settling_of_a_settled_tank(tmp_path, capsys):
    write_tank(tmp_path / "codestep.dat", *stepped_carrier(settling_steps(0.0, 0.0)))
    post.code_settling(tmp_path, VDD)
    assert figures(capsys.readouterr().out)["settle_mhz"] == pytest.approx(0.0, abs=0.02)


def test_code_settling_needs_the_whole_run(tmp_path):
    time, diff = stepped_carrier(settling_steps(1.0, 1.0), stop=600 * NS)
    write_tank(tmp_path / "codestep.dat", time, diff)
    with pytest.raises(ValueError):
        post.code_settling(tmp_path, VDD)


def test_code_settling_missing_file(tmp_path):
    with pytest.raises(ValueError):
        post.code_settling(tmp_path, VDD)
