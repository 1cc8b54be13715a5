import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import kmod  # noqa: E402

# code 0 at 1.95 GHz, steps of 10 to 14 MHz down to code 31
STEPS_MHZ = [10 + (4 * code) % 5 for code in range(31)]
TABLE = {0: 1.95e9}
for code, step in enumerate(STEPS_MHZ, 1):
    TABLE[code] = TABLE[code - 1] - step * 1e6

SWEEP_LEVELS = np.array([-0.070, -0.035, 0.0, 0.035, 0.070])


def best_code(target):
    """Highest code whose carrier is still at or above the target, code 0 if none."""
    return max((code for code, carrier in TABLE.items() if carrier >= target), default=0)


def window_times(segments):
    return np.array([(segment.start + segment.stop) / 2 for segment in segments])


def carriers_for(gain_hz_per_v, center=1.8e9, bow=0.0, first=0.0, last=0.0, drift=0.0, curve=0.0,
                 segments=None):
    """Carriers for a line plus a bow of u**2, u = vmod / 70 mV, and a drift in time.

    drift is in Hz/s and curve in Hz/s**2, both about the sweep's middle window.
    """
    segments = segments or kmod.schedule(1.8e9)
    times = window_times(segments)
    elapsed = times - times[kmod.CENTRE]
    values = []
    for segment, since in zip(segments, elapsed):
        u = segment.level / 0.070
        values.append(center + gain_hz_per_v * segment.level + bow * u * u + drift * since + curve * since ** 2)
    values[0] += first
    values[-1] += last
    return values


def sine_data(carrier, stop, step=kmod.STEP, amplitude=0.35, extra=None):
    time = np.arange(0.0, stop + step / 2, step)
    half = amplitude / 2 * np.sin(2 * math.pi * carrier * time)
    data = {"time": time, "v(tankp)": 1.8 + half, "v(tankn)": 1.8 - half}
    data.update(extra or {})
    return data


# CODE SEARCH

def test_keep_bit_at_or_above_target():
    assert kmod.keep_bit(1.80e9, 1.80e9)
    assert kmod.keep_bit(1.81e9, 1.80e9)
    assert not kmod.keep_bit(1.79e9, 1.80e9)


def test_calibrate_order_of_trials():
    target = 1.8e9
    code, trials = kmod.calibrate(TABLE.__getitem__, target)
    assert code == best_code(target) == 12
    assert [trial for trial, _ in trials] == [16, 8, 12, 14, 13]
    assert [carrier for _, carrier in trials] == [TABLE[trial] for trial in (16, 8, 12, 14, 13)]


@pytest.mark.parametrize("code", range(32))
def test_calibrate_lands_on_every_code(code):
    assert kmod.calibrate(TABLE.__getitem__, TABLE[code])[0] == code
    if code < 31:
        between = (TABLE[code] + TABLE[code + 1]) / 2
        assert kmod.calibrate(TABLE.__getitem__, between)[0] == code


def test_calibrate_out_of_range():
    assert kmod.calibrate(TABLE.__getitem__, 2.1e9)[0] == 0
    assert kmod.calibrate(TABLE.__getitem__, 1.5e9)[0] == 31


def test_calibrate_measures_five_codes():
    seen = []
    kmod.calibrate(lambda code: seen.append(code) or TABLE[code], 1.7e9)
    assert len(seen) == kmod.BITS == 5


# SWEEP TIMING

@pytest.mark.parametrize("target", [1.70e9, 1.80e9, 1.90e9])
def test_schedule_windows(target):
    segments = kmod.schedule(target)
    assert [segment.level for segment in segments] == list(kmod.LEVELS)
    assert segments[0].step >= 30e-9
    for segment in segments:
        assert segment.start - segment.step == pytest.approx(20e-9)
        assert (segment.stop - segment.start) * target >= kmod.CYCLES + 4
    for before, after in zip(segments, segments[1:]):
        assert after.step >= before.stop


def test_windows_follow_finished_edges():
    segments = kmod.schedule(1.8e9)
    for segment in segments[1:]:
        assert segment.step + kmod.EDGE < segment.start


def evaluate(points, times):
    t, v = zip(*points)
    return np.interp(times, t, v)


@pytest.mark.parametrize("target", [1.70e9, 1.90e9])
def test_pwl_gives_the_differential_level(target):
    segments = kmod.schedule(target)
    plus, minus = kmod.pwl(segments, 1), kmod.pwl(segments, -1)
    for points in (plus, minus):
        times = [time for time, _ in points]
        assert times[0] == 0
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for segment in segments:
        for time in (segment.start, (segment.start + segment.stop) / 2, segment.stop):
            vmp, vmn = evaluate(plus, time), evaluate(minus, time)
            assert vmp - vmn == pytest.approx(segment.level, abs=1e-12)
            assert vmp + vmn == pytest.approx(1.8, abs=1e-12)
            if segment.level:
                assert np.sign(vmp - 0.9) == np.sign(segment.level)


def test_pwl_vector_round_trip():
    points = kmod.pwl(kmod.schedule(1.8e9), 1)
    text = kmod.pwl_vector(points)
    assert text.startswith("[ ") and text.endswith(" ]")
    numbers = [float(word) for word in text[1:-1].split()]
    np.testing.assert_allclose(numbers[0::2], [time for time, _ in points], rtol=1e-11)
    np.testing.assert_allclose(numbers[1::2], [volts for _, volts in points], rtol=1e-11)


# FIGURES

def test_sweep_order_cancels_drift():
    levels = np.array(kmod.LEVELS)
    assert levels[0] == levels[-1] == 0
    assert levels[kmod.CENTRE] == 0
    sweep = levels[kmod.SWEEP]
    np.testing.assert_allclose(sorted(sweep), SWEEP_LEVELS)
    # level against time index: no linear and no quadratic term
    index = np.arange(sweep.size) - (sweep.size - 1) / 2
    assert np.dot(sweep, index) == pytest.approx(0.0, abs=1e-15)
    assert np.dot(sweep, index ** 2) == pytest.approx(0.0, abs=1e-15)


def test_windows_are_evenly_spaced():
    spacing = np.diff(window_times(kmod.schedule(1.8e9)))
    np.testing.assert_allclose(spacing, spacing[0], rtol=1e-12)


def test_gain_from_known_line():
    segments = kmod.schedule(1.8e9)
    figures = kmod.modulation_figures(segments, carriers_for(5e6))
    assert figures["gain_mhz_per_v"] == pytest.approx(5.0, rel=1e-9)
    assert figures["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["nonlinearity_raw_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["repeat_khz"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drift_khz_per_us"] == pytest.approx(0.0, abs=1e-9)


def test_linear_drift_leaves_the_gain():
    # 240 kHz/us is about the largest drift seen (ss_cold, 1.90 GHz)
    segments = kmod.schedule(1.8e9)
    figures = kmod.modulation_figures(segments, carriers_for(5e6, drift=240e3 / 1e-6))
    assert figures["gain_mhz_per_v"] == pytest.approx(5.0, rel=1e-9)
    assert figures["drift_khz_per_us"] == pytest.approx(240.0, rel=1e-9)
    times = window_times(segments)
    assert figures["repeat_khz"] == pytest.approx(240.0 * (times[-1] - times[0]) / 1e-6, rel=1e-9)
    assert figures["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)
    # uncorrected, the drift shows as a residual of 2 window spacings on the 700 kHz span
    spacing = times[1] - times[0]
    assert figures["nonlinearity_raw_pct"] == pytest.approx(100 * 240e9 * 2 * spacing / (5e6 * 0.140), rel=1e-6)


def test_drift_would_enter_a_monotonic_sweep():
    # the check above has teeth: the same drift on a one-way sweep moves the gain by a few percent
    monotonic = kmod.schedule(1.8e9, levels=(0.0, -0.070, -0.035, 0.0, 0.035, 0.070, 0.0))
    figures = kmod.modulation_figures(monotonic, carriers_for(5e6, drift=240e3 / 1e-6, segments=monotonic))
    assert abs(figures["gain_mhz_per_v"] / 5.0 - 1) > 0.02


def test_quadratic_drift_leaves_the_gain():
    figures = kmod.modulation_figures(kmod.schedule(1.8e9), carriers_for(5e6, drift=20e9, curve=3e16))
    assert figures["gain_mhz_per_v"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("wrong", [2.5, 10.0, -5.0])
def test_gain_catches_factor_of_two_and_sign(wrong):
    figures = kmod.modulation_figures(kmod.schedule(1.8e9), carriers_for(5e6, drift=40e9))
    assert figures["gain_mhz_per_v"] == pytest.approx(5.0, rel=1e-9)
    assert figures["gain_mhz_per_v"] != pytest.approx(wrong, rel=1e-3)


def test_gain_keeps_the_design_sign():
    figures = kmod.modulation_figures(kmod.schedule(1.8e9), carriers_for(-4e6, drift=-25e9))
    assert figures["gain_mhz_per_v"] == pytest.approx(-4.0, rel=1e-9)
    assert figures["drift_khz_per_us"] == pytest.approx(-25.0, rel=1e-9)


def test_nonlinearity_of_a_bow():
    # u**2 at u = -1, -0.5, 0, 0.5, 1 fits to the line 0.5, so the worst deviation is bow / 2
    for drift in (0.0, 40e9):
        figures = kmod.modulation_figures(kmod.schedule(1.8e9), carriers_for(5e6, bow=14e3, drift=drift))
        assert figures["gain_mhz_per_v"] == pytest.approx(5.0, rel=1e-9)
        assert figures["nonlinearity_pct"] == pytest.approx(100 * 7e3 / (5e6 * 0.140), rel=1e-6)


def test_end_points_move_only_the_drift():
    figures = kmod.modulation_figures(kmod.schedule(1.8e9), carriers_for(5e6, first=-2e3, last=1e6))
    assert figures["gain_mhz_per_v"] == pytest.approx(5.0, rel=1e-9)
    assert figures["nonlinearity_raw_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["repeat_khz"] == pytest.approx(1002.0, rel=1e-9)
    assert figures["drift_khz_per_us"] > 0


def test_figures_need_one_carrier_a_level():
    with pytest.raises(kmod.BenchError, match="carriers for"):
        kmod.modulation_figures(kmod.schedule(1.8e9), carriers_for(5e6)[:-1])


@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf])
def test_figures_refuse_a_garbled_carrier(garbled):
    carriers = carriers_for(5e6)
    carriers[2] = garbled
    with pytest.raises(kmod.BenchError, match="finite"):
        kmod.modulation_figures(kmod.schedule(1.8e9), carriers)


def test_figures_need_0_mv_at_both_ends():
    segments = kmod.schedule(1.8e9, levels=(0.035, -0.035, 0.070, 0.0, -0.070, 0.035, 0.0))
    with pytest.raises(kmod.BenchError, match="0 mV"):
        kmod.modulation_figures(segments, carriers_for(5e6, segments=segments))


def test_figures_need_windows_in_time_order():
    segments = kmod.schedule(1.8e9)
    shuffled = [segments[0], segments[2], segments[1], *segments[3:]]
    with pytest.raises(kmod.BenchError, match="time"):
        kmod.modulation_figures(shuffled, carriers_for(5e6))


# MEASUREMENT

def test_carrier_of_a_sine():
    data = sine_data(1.8e9, 160e-9)
    times = kmod.crossings(data, 30e-9, 150e-9, kmod.CYCLES)
    assert kmod.carrier(times) == pytest.approx(1.8e9, rel=1e-6)


def test_too_few_cycles_fail():
    data = sine_data(1.8e9, 160e-9)
    with pytest.raises(kmod.BenchError, match="cycles"):
        kmod.crossings(data, 30e-9, 80e-9, kmod.CYCLES)


def test_dead_tank_fails():
    data = sine_data(1.8e9, 50e-9, amplitude=0.02)
    with pytest.raises(kmod.BenchError, match="0 carrier cycles"):
        kmod.crossings(data, 30e-9, 45e-9, kmod.TRIAL_CYCLES)


def test_short_data_fail():
    data = sine_data(1.8e9, 40e-9)
    with pytest.raises(kmod.BenchError, match="data end"):
        kmod.crossings(data, 30e-9, 45e-9, kmod.TRIAL_CYCLES)


def test_level_check_sees_a_failed_alter():
    data = sine_data(1.8e9, 200e-9)
    ripple = 0.1 * np.sin(2 * math.pi * 1.8e9 * data["time"] + 0.3)
    data["v(vmodp)"] = 0.9 + ripple
    data["v(vmodn)"] = 0.9 - ripple
    times = kmod.crossings(data, 10e-9, 190e-9, kmod.CYCLES)
    kmod.check_level(data, times, 0.0)
    with pytest.raises(kmod.BenchError, match="70 mV"):
        kmod.check_level(data, times, 0.070)


# DECKS AND NGSPICE

def setup_in(folder):
    return {"folder": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice",
            "library": folder / "kit.spice"}


def test_deck_code_bits_and_step(tmp_path):
    text = kmod.deck(setup_in(tmp_path), "kmod_trial13", 13, 45e-9, ["tankp", "tankn"])
    assert text.splitlines()[0].startswith("wrasse-lock")
    levels = dict(re.findall(r"(?m)^vcode(\d) b\d 0 (\S+)$", text))
    assert levels == {"4": "0", "3": "{vdd}", "2": "{vdd}", "1": "0", "0": "{vdd}"}
    assert re.search(r"(?m)^tran 6e-12 4\.5e-08 0 6e-12$", text)
    assert re.search(r"(?m)^wrdata kmod_trial13\.dat v\(tankp\) v\(tankn\)$", text)
    includes = re.findall(r'(?m)^\.include "(.*)"$', text)
    assert includes.index(str(tmp_path / "cells.spice")) < includes.index(str(kmod.ROOT / "cells/wrasse_lock.spice"))


FAKE_NGSPICE = """#!/bin/sh
name=$(basename "$2" .sp)
case "$FAKE_MODE" in
  exit) echo "fatal trouble"; exit 1 ;;
  error) echo "Error: unknown subckt: xdut"; printf 'time v(a)\\n0 1\\n1e-9 1\\n' > "$name.dat" ;;
  nodata) echo "done" ;;
  garbled) printf 'time v(a)\\n0 1\\n1e-9 1.x\\n' > "$name.dat" ;;
  short) printf 'time v(a)\\n0 1\\n1e-9 1\\n' > "$name.dat" ;;
  good) printf 'time v(a)\\n0 1\\n2e-9 1\\n' > "$name.dat" ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return run_folder


@pytest.mark.parametrize("mode, message", [
    ("exit", "exit 1"),
    ("error", "reported an error"),
    ("nodata", "cannot read"),
    ("garbled", "non-numeric"),
    ("short", "stopped at"),
])
def test_simulate_failures(fake_ngspice, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(kmod.BenchError, match=message):
        kmod.simulate(setup_in(fake_ngspice), "kmod_trial1", "title\n.end\n", 2e-9)


def test_simulate_reads_good_data(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    data = kmod.simulate(setup_in(fake_ngspice), "kmod_trial1", "title\n.end\n", 2e-9)
    assert list(data) == ["time", "v(a)"]
    assert (fake_ngspice / "kmod_trial1.sp").read_text() == "title\n.end\n"
    assert (fake_ngspice / "kmod_trial1.log").exists()


def test_main_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FTARGET"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as exit_info:
        kmod.main()
    assert exit_info.value.code != 0
