import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402

GRID = np.round(np.arange(-0.6, 1.0001, 0.005), 6)


def write_cv(folder, vgw, capacitance, header="vgw c_ff"):
    lines = [header] + [f"{v:.9e} {c:.9e}" for v, c in zip(vgw, capacitance)]
    (folder / "cv.dat").write_text("\n".join(lines) + "\n")


def edge(vgw, centre, width, low=40.0, high=100.0):
    return low + (high - low) * (1 + np.tanh((vgw - centre) / width)) / 2


# WEIGHTED CAPACITANCE

def test_constant_capacitance_is_itself():
    assert post.weighted_capacitance(GRID, np.full_like(GRID, 55.0), 0.1, 0.3) == pytest.approx(55.0, rel=1e-12)


def test_linear_slope_is_kept_at_any_swing():
    capacitance = 50.0 + 80.0 * GRID
    for swing in (0.0, 0.2, 0.3):
        assert post.weighted_slope(GRID, capacitance, 0.1, swing) == pytest.approx(80.0, rel=1e-9)


def test_cubic_slope_follows_the_swing():
    # C = 100 + 200 V^3 gives 200 (3 b^2 + 3 A^2 / 4): a wrong weighting or a swing taken as
    # peak-to-peak moves it by far more than the tolerance
    capacitance = 100.0 + 200.0 * GRID ** 3
    bias, swing = 0.1, 0.3
    expected = 200.0 * (3 * bias ** 2 + 3 * swing ** 2 / 4)
    assert post.weighted_slope(GRID, capacitance, bias, swing) == pytest.approx(expected, rel=2e-3)
    assert post.weighted_slope(GRID, capacitance, bias, 2 * swing) > 1.5 * expected


def test_slope_sign_follows_the_curve():
    falling = 100.0 - 80.0 * GRID
    assert post.weighted_slope(GRID, falling, 0.0, 0.25) == pytest.approx(-80.0, rel=1e-9)


def test_swing_beyond_the_sweep_fails():
    with pytest.raises(ValueError, match="leaves the C-V"):
        post.weighted_capacitance(GRID, np.full_like(GRID, 55.0), 0.9, 0.3)


# EDGE

def test_edge_of_a_tanh():
    assert post.accumulation_edge(GRID, edge(GRID, 0.25, 0.1)) == pytest.approx(0.25, abs=0.005)


@pytest.mark.parametrize("steep, shallow", [(-0.2, 0.4), (0.4, -0.2)])
def test_edge_is_the_steeper_of_two(steep, shallow):
    capacitance = edge(GRID, steep, 0.05, 0.0, 30.0) + edge(GRID, shallow, 0.2, 40.0, 70.0)
    assert post.accumulation_edge(GRID, capacitance) == pytest.approx(steep, abs=0.005)


# BENCH FIGURES

def test_figures_of_a_known_curve(tmp_path, capsys):
    write_cv(tmp_path, GRID, edge(GRID, 0.25, 0.1))
    post.capacitance_voltage(tmp_path, 1.8)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["edge_vgw_v"]) == pytest.approx(0.25, abs=0.005)
    assert float(figures["c_at_0_ff"]) == pytest.approx(edge(0.0, 0.25, 0.1), abs=1e-3)
    small_signal = 60.0 / (2 * 0.1) / math.cosh(-2.5) ** 2
    assert float(figures["slope_at_0_ff_per_v"]) == pytest.approx(small_signal, rel=0.01)
    assert len([line for line in out.splitlines() if line.startswith("swing ")]) == \
        len(post.CV_SWINGS) * len(post.CV_BIASES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        post.capacitance_voltage(tmp_path, 1.8)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "cv.dat").write_text("vgw c_ff\n0.0 4.2e1\n0.005 nonsense\n")
    with pytest.raises(ValueError):
        post.capacitance_voltage(tmp_path, 1.8)


def test_wrong_columns_fail(tmp_path):
    write_cv(tmp_path, GRID, edge(GRID, 0.25, 0.1), header="vgw c_pf")
    with pytest.raises(ValueError, match="not vgw and c_ff"):
        post.capacitance_voltage(tmp_path, 1.8)


def test_falling_bias_fails(tmp_path):
    write_cv(tmp_path, GRID[::-1], edge(GRID[::-1], 0.25, 0.1))
    with pytest.raises(ValueError, match="does not increase"):
        post.capacitance_voltage(tmp_path, 1.8)


def test_negative_capacitance_fails(tmp_path):
    write_cv(tmp_path, GRID, edge(GRID, 0.25, 0.1) - 60.0)
    with pytest.raises(ValueError, match="not positive"):
        post.capacitance_voltage(tmp_path, 1.8)
