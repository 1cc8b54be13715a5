import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wlmeasure as wm  # noqa: E402

CARRIER = 1.9e9
PERIOD = 1 / CARRIER
VDD = 1.8


def uneven_time(stop, step=2e-12, seed=1):
    """Time points with a jittered step, as a transient run gives."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# READ_WRDATA

def test_read_wrdata_ngspice_layout(tmp_path):
    path = write_lines(tmp_path / "good.dat", [
        " time                v(outp)             i(Vmeas)           ",
        " 0.000000000000e+00  1.800000000000e+00 -2.800000000000e-03 ",
        " 1.000000000000e-12  1.750000000000e+00 -2.810000000000e-03 ",
        " 2.500000000000e-12  1.700000000000e+00 -2.820000000000e-03 ",
    ])
    data = wm.read_wrdata(path)
    assert list(data) == ["time", "v(outp)", "i(Vmeas)"]
    np.testing.assert_allclose(data["time"], [0.0, 1e-12, 2.5e-12])
    np.testing.assert_allclose(data["v(outp)"], [1.8, 1.75, 1.7])
    np.testing.assert_allclose(data["i(Vmeas)"], [-2.8e-3, -2.81e-3, -2.82e-3])


@pytest.mark.parametrize("lines", [
    pytest.param([], id="empty"),
    pytest.param(["", "   "], id="blank"),
    pytest.param(["time v(a)"], id="header-only"),
    pytest.param(["0 1.8", "1e-12 1.7"], id="no-header"),
    pytest.param(["time v(a)", "0 1.8", "1e-12 1.7x"], id="garbled"),
    pytest.param(["time v(a)", "0 1.8", "1e-12"], id="ragged-short"),
    pytest.param(["time v(a)", "0 1.8", "1e-12 1.7 1.6"], id="ragged-long"),
    pytest.param(["time v(a)", "0 1.8 0.1", "1e-12 1.7 0.2"], id="short-header"),
    pytest.param(["time v(a)", "0 1.8", "1e-12 nan"], id="nan"),
    pytest.param(["time v(a)", "0 1.8", "1e-12 -nan"], id="minus-nan"),
    pytest.param(["time v(a)", "0 1.8"], id="one-row"),
    pytest.param(["time v(a)", "0 1.8", "1e-12 1.7", "1e-12 1.6"], id="repeated-time"),
    pytest.param(["time v(a)", "0 1.8", "2e-12 1.7", "1e-12 1.6"], id="time-backwards"),
])
def test_read_wrdata_rejects_bad_file(tmp_path, lines):
    path = tmp_path / "bad.dat"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        wm.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        wm.read_wrdata(tmp_path / "absent.dat")


# RISING_CROSSINGS AND FREQUENCY

def test_rising_crossings_of_sine_are_upward_zero_crossings():
    t = uneven_time(5e-9)
    v = VDD + 0.2 * np.sin(2 * np.pi * CARRIER * t)
    times = wm.rising_crossings(t, v, VDD, 0.05)
    # The first upward pass at t = 0 is not armed, so the count starts one period in
    expected = np.arange(1, len(times) + 1) * PERIOD
    assert len(times) == math.floor(5e-9 / PERIOD)
    np.testing.assert_allclose(times, expected, atol=0.5e-12)


def test_rising_crossings_ignore_falling_edge_of_sawtooth():
    # Slow ramp from 0 to 1 over 0.8 ns, fast fall over 0.2 ns, period 1 ns
    t = np.linspace(0, 10e-9, 20001)
    phase = (t / 1e-9) % 1
    v = np.where(phase < 0.8, phase / 0.8, (1 - phase) / 0.2)
    times = wm.rising_crossings(t, v, 0.5, 0.2, 0.5e-9, 10e-9)
    expected = np.arange(1, 10) * 1e-9 + 0.4e-9
    np.testing.assert_allclose(times, expected, atol=1e-13)


def test_rising_crossings_reject_chatter_and_runt():
    # The ripple falls through each edge, so the sum crosses zero three times there
    t = np.linspace(0, 4e-9, 40001)
    base = 0.5 * np.sin(2 * np.pi * 1e9 * t)
    ripple = -0.02 * np.sin(2 * np.pi * 40e9 * t)
    assert len(wm.rising_crossings(t, base + ripple, 0.0, 0.0)) > 3
    times = wm.rising_crossings(t, base + ripple, 0.0, 0.1)
    assert len(times) == 3

    # The middle pass at each whole nanosecond falls, and the last upward pass follows it
    offsets = times - np.array([1e-9, 2e-9, 3e-9])
    assert np.all(offsets > 1e-12)
    assert np.all(offsets < 10e-12)

    # A bump through the level that stops short of the upper threshold
    runt = np.where((t > 1.2e-9) & (t < 1.4e-9), 0.03, -0.2)
    assert len(wm.rising_crossings(t, runt, 0.0, 0.1)) == 0
    np.testing.assert_allclose(wm.rising_crossings(t, runt, 0.0, 0.04), [1.2e-9], atol=1e-12)


def test_rising_crossings_dead_tank():
    t = uneven_time(10e-9)
    kickback = VDD + 0.1e-3 * np.sin(2 * np.pi * 500e6 * t)
    assert len(wm.rising_crossings(t, kickback, VDD, 0.0)) > 0
    assert len(wm.rising_crossings(t, kickback, VDD, 0.05)) == 0
    with pytest.raises(ValueError):
        wm.frequency(t, kickback, VDD, 0.05, 0, 10e-9)


def test_frequency_counts_one_edge_per_period():
    t = uneven_time(20e-9)
    v = VDD + 0.3 * np.sin(2 * np.pi * 1.73e9 * t + 0.4)
    measured = wm.frequency(t, v, VDD, 0.05, 2e-9, 20e-9)
    assert measured == pytest.approx(1.73e9, rel=1e-4)


def test_frequency_needs_three_crossings():
    t = np.linspace(0, 2.5e-9, 2501)
    v = np.sin(2 * np.pi * 1e9 * t + 0.1)
    with pytest.raises(ValueError):
        wm.frequency(t, v, 0.0, 0.1, 0, 2.5e-9)


# PEAK_SWING AND SETTLE_TIME

def test_peak_swing_is_half_peak_to_peak_inside_window():
    t = uneven_time(10e-9)
    v = VDD + 0.3 * np.sin(2 * np.pi * CARRIER * t)
    v[t < 1e-9] += 0.5  # startup glitch outside the window
    assert wm.peak_swing(t, v, 2e-9, 10e-9) == pytest.approx(0.3, rel=1e-3)


def test_settle_time_of_ramped_envelope():
    t = uneven_time(200e-9, step=5e-12)
    t_start = 20e-9
    envelope = np.clip((t - t_start) / 100e-9, 0, 1)
    v = 0.4 * envelope * np.sin(2 * np.pi * CARRIER * t)
    delay = wm.settle_time(t, v, t_start, 0.9, 150e-9, 200e-9)
    assert delay == pytest.approx(90e-9, abs=PERIOD)

    with pytest.raises(ValueError):
        wm.settle_time(t, v, t_start, 1.5, 150e-9, 200e-9)


def test_settle_time_on_negative_ramp():
    # A ramp down to -0.5 V over 10 ns, then a 0.5 V cosine, so |v| first
    # reaches 90 % of the final swing 9 ns after the start, on the negative side
    t = uneven_time(40e-9)
    t_start = 5e-9
    ramp_end = t_start + 10e-9
    v = np.where(t < t_start, 0.0, -0.5 * (t - t_start) / 10e-9)
    v = np.where(t < ramp_end, v, -0.5 * np.cos(2 * np.pi * CARRIER * (t - ramp_end)))
    assert wm.settle_time(t, v, t_start, 0.9, 20e-9, 40e-9) == pytest.approx(9e-9, abs=1e-12)

    # Starting the clock after the signal is already past the target gives no delay
    late = wm.settle_time(t, v, t_start + 9.5e-9, 0.9, 20e-9, 40e-9)
    assert 0 <= late <= 3e-12


# WORST_PAIR_VOLTAGE

def pair_data():
    t = np.linspace(0, 10e-9, 1001)
    gate = 1.8 + 0.45 * np.sin(2 * np.pi * CARRIER * t)
    drain = np.full_like(t, 1.5)
    source = np.full_like(t, 0.9)
    source[t < 1e-9] = -2.0  # startup excursion outside the window
    return {"time": t, "g": gate, "d": drain, "s": source, "0": np.zeros_like(t)}


def test_worst_pair_voltage_picks_largest_in_either_order():
    data = pair_data()
    gs = ("gs", "g", "s")  # 1.35 V, gate above source
    ds = ("ds", "s", "d")  # 0.6 V, written source first so the difference is negative
    sb = ("sb", "0", "s")  # 0.9 V, negative difference

    for pairs in ([gs, ds, sb], [ds, sb, gs]):
        label, value = wm.worst_pair_voltage(data, pairs, 2e-9, 10e-9)
        assert label == "gs"
        assert value == pytest.approx(1.35, abs=2e-3)

    for pairs in ([ds, sb], [sb, ds]):
        label, value = wm.worst_pair_voltage(data, pairs, 2e-9, 10e-9)
        assert label == "sb"
        assert value == pytest.approx(0.9, abs=1e-12)


def test_worst_pair_voltage_missing_column():
    with pytest.raises((KeyError, ValueError)):
        wm.worst_pair_voltage(pair_data(), [("gx", "g", "x")], 2e-9, 10e-9)


# LINE_FIT

def test_line_fit_exact_line_with_negative_slope():
    x = np.arange(32)
    fit = wm.line_fit(x, 2.0 - 0.015 * x)
    assert fit.slope == pytest.approx(-0.015, rel=1e-9)
    assert fit.intercept == pytest.approx(2.0, rel=1e-9)
    assert fit.nonlinearity_pct == pytest.approx(0.0, abs=1e-9)


def test_line_fit_single_outlier():
    # A bump of d at the middle of five points leaves the slope at 1, lifts the
    # intercept by d/5 and leaves a worst residual of 0.8 d over a span of 4
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = x.copy()
    y[2] += 0.1
    slope, intercept, nonlinearity = wm.line_fit(x, y)
    assert slope == pytest.approx(1.0, rel=1e-9)
    assert intercept == pytest.approx(0.02, rel=1e-9)
    assert nonlinearity == pytest.approx(2.0, rel=1e-9)


def test_line_fit_rejects_degenerate_input():
    with pytest.raises(ValueError):
        wm.line_fit([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        wm.line_fit([0.0, 1.0, 2.0], [0.5, 0.5, 0.5])
