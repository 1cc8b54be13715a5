import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import post  # noqa: E402

VDD = 1.8
NS = 1e-9

STARTUP_COLUMNS = ["v(tankp)", "v(tankn)", "v(div4)", "v(en)", "v(enlogic)"]
REENABLE_COLUMNS = ["v(tankp)", "v(tankn)", "v(en)", "v(enlogic)"]
CAL_COLUMNS = ["v(tankp)", "v(tankn)", "v(div4)", "v(en)", "v(enlogic)", "v(ref)", "v(done)",
               "v(c4)", "v(c3)", "v(c2)", "v(c1)", "v(c0)", "i(vsup)"]
CODES_COLUMNS = list(dict.fromkeys(["v(tankp)", "v(tankn)"] + [
    node for _, first, second in post.STRESS_PAIRS for node in (first, second) if node != "0"]))


# SYNTHETIC WAVEFORMS

def sine_grid(start, frequency, periods, points=8):
    """Sample times that fall on every zero crossing and peak of the sine."""
    return start + np.arange(periods * points + 1) / (points * frequency)


def sine(time, start, frequency, periods, amplitude):
    inside = (time >= start) & (time <= start + periods / frequency)
    return np.where(inside, amplitude * np.sin(2 * np.pi * frequency * (time - start)), 0.0)


def logic(rises, falls, high=VDD, ramp=50e-12):
    """Corners of a signal that starts low, with each ramp centred on its edge time."""
    corners = [(0.0, 0.0)]
    for moment, level in sorted([(edge, high) for edge in rises] + [(edge, 0.0) for edge in falls]):
        corners += [(moment - ramp / 2, corners[-1][1]), (moment + ramp / 2, level)]
    return corners


def clock(first, period, stop, high=VDD):
    rises = np.arange(first, stop - period / 2, period)
    return logic(rises, rises + period / 2, high)


def pwl(time, corners):
    moments, levels = zip(*corners)
    return np.interp(time, moments, levels)


def grid(*parts):
    """Union of the sample times, on whole femtoseconds so that no two rows print alike."""
    times = np.concatenate([np.ravel(part) for part in parts])
    return np.unique(np.round(times / 1e-15)) * 1e-15


def corner_times(*signals):
    return [moment for corners in signals for moment, _ in corners]


def tank_columns(diff, vdd=VDD):
    return {"v(tankp)": vdd + diff / 2, "v(tankn)": vdd - diff / 2}


def write_wrdata(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, fmt="%.12e", delimiter="  ", header="  ".join(names), comments=" ")


def figures(printed):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in printed.splitlines() if "=" in line)}


def garble(path, kind):
    lines = path.read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    if kind == "number":
        fields[1] += "x"
    else:
        fields.pop()
    lines[len(lines) // 2] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


# START-UP
# The tank starts at full swing 23.5 ns into the run, so |v| reaches 90 % of it
# asin(0.9) / (2 pi 1.6 GHz) = 0.1114 ns later. en rises at 5.1 ns and enlogic at 51.9 ns.

CARRIER_31 = 1.6e9
CARRIER_0 = 1.95e9
SWING_31 = 0.5
SWING_0 = 0.8
EN_RISE = 5.1 * NS
RELEASE = 51.9 * NS
ONSET = 23.5 * NS
HAND_START_NS = (ONSET - EN_RISE) / NS + math.asin(0.9) / (2 * np.pi * CARRIER_31) / NS
HAND_HOLD_NS = (RELEASE - EN_RISE) / NS


def startup_waveforms(ratio_31=4.0, ratio_0=4.0):
    start_0 = 90 * NS
    en = logic([EN_RISE], [])
    enlogic = logic([RELEASE], [])
    div4 = clock(24 * NS, ratio_31 / CARRIER_31, 79.5 * NS)
    div4 += clock(90.3 * NS, ratio_0 / CARRIER_0, 139 * NS)[1:]

    time = grid(np.arange(0, 140.5, 1) * NS,
                sine_grid(ONSET, CARRIER_31, 1, points=256),
                sine_grid(ONSET, CARRIER_31, 90),
                sine_grid(start_0, CARRIER_0, 95),
                corner_times(en, enlogic, div4))
    diff = sine(time, ONSET, CARRIER_31, 90, SWING_31) + sine(time, start_0, CARRIER_0, 95, SWING_0)
    columns = tank_columns(diff) | {"v(div4)": pwl(time, div4), "v(en)": pwl(time, en),
                                    "v(enlogic)": pwl(time, enlogic)}
    return time, {name: columns[name] for name in STARTUP_COLUMNS}


def write_startup(folder, **ratios):
    write_wrdata(folder / "startup.dat", *startup_waveforms(**ratios))
    return folder


def test_startup_prints_the_figures(tmp_path, capsys):
    post.startup(write_startup(tmp_path), VDD)
    printed = figures(capsys.readouterr().out)
    assert printed["tank_ghz_code31"] == pytest.approx(1.6, abs=1e-6)
    assert printed["tank_ghz_code0"] == pytest.approx(1.95, abs=1e-6)
    assert printed["div_ratio"] == pytest.approx(4.0, abs=1e-5)
    assert printed["swing_v"] == pytest.approx(SWING_31, abs=1e-5)
    assert printed["start_ns"] == pytest.approx(HAND_START_NS, abs=0.002)
    assert printed["reset_hold_ns"] == pytest.approx(HAND_HOLD_NS, abs=0.002)
    assert printed["hold_margin_ns"] == pytest.approx(HAND_HOLD_NS - HAND_START_NS, abs=0.003)


def test_vco_prints_the_lower_swing(tmp_path, capsys):
    time, columns = startup_waveforms()
    write_wrdata(tmp_path / "vco.dat", time, {name: columns[name] for name in ("v(tankp)", "v(tankn)")})
    post.vco(tmp_path, VDD)
    printed = figures(capsys.readouterr().out)
    assert printed["swing_v_code31"] == pytest.approx(SWING_31, abs=1e-5)
    assert printed["swing_v_code0"] == pytest.approx(SWING_0, abs=1e-5)
    assert printed["min_swing_v"] == pytest.approx(min(SWING_31, SWING_0), abs=1e-5)


@pytest.mark.parametrize("ratio_31, ratio_0, worst", [
    pytest.param(5.0, 4.0, 5.0, id="fifth-at-code31"),
    pytest.param(4.0, 5.0, 5.0, id="fifth-at-code0"),
    pytest.param(3.0, 4.5, 3.0, id="third-at-code31"),
    pytest.param(4.5, 3.0, 3.0, id="third-at-code0"),
])
def test_startup_reports_the_ratio_farther_from_four(tmp_path, capsys, ratio_31, ratio_0, worst):
    post.startup(write_startup(tmp_path, ratio_31=ratio_31, ratio_0=ratio_0), VDD)
    printed = figures(capsys.readouterr().out)
    assert printed["div_ratio_code31"] == pytest.approx(ratio_31, abs=1e-5)
    assert printed["div_ratio_code0"] == pytest.approx(ratio_0, abs=1e-5)
    assert printed["div_ratio"] == pytest.approx(worst, abs=1e-5)


# RE-ENABLE
# en rises at 5.1 ns, falls at 100.1 ns and rises again at 125.1 ns. The tank runs
# from 25 ns until en falls and starts again at full swing at 150 ns, so it reaches
# 90 % of its swing 24.9 ns plus asin(0.9) / (2 pi 1.6 GHz) after the second rise.

EN_FALL = 100.1 * NS
EN_AGAIN = 125.1 * NS
ONSET_AGAIN = 150 * NS
HAND_START_AGAIN_NS = (ONSET_AGAIN - EN_AGAIN) / NS + math.asin(0.9) / (2 * np.pi * CARRIER_31) / NS


def reenable_waveforms(releases=(40 * NS, 165 * NS), resets=(100.3 * NS,), en_falls=(EN_FALL,)):
    en = logic([EN_RISE, EN_AGAIN][:len(en_falls) + 1], en_falls)
    enlogic = logic(releases, resets)
    first_periods = int((EN_FALL - 25 * NS) * CARRIER_31)
    time = grid(np.arange(0, 218.5, 1) * NS,
                sine_grid(25 * NS, CARRIER_31, first_periods),
                sine_grid(ONSET_AGAIN, CARRIER_31, 1, points=256),
                sine_grid(ONSET_AGAIN, CARRIER_31, 108),
                corner_times(en, enlogic))
    diff = sine(time, 25 * NS, CARRIER_31, first_periods, SWING_31) + sine(time, ONSET_AGAIN, CARRIER_31, 108, SWING_31)
    columns = tank_columns(diff) | {"v(en)": pwl(time, en), "v(enlogic)": pwl(time, enlogic)}
    return time, {name: columns[name] for name in REENABLE_COLUMNS}


def write_reenable(folder, **options):
    write_wrdata(folder / "reenable.dat", *reenable_waveforms(**options))
    return folder


def test_reenable_prints_the_figures(tmp_path, capsys):
    post.reenable(write_reenable(tmp_path), VDD)
    printed = figures(capsys.readouterr().out)
    assert printed["reset_ns"] == pytest.approx(0.2, abs=0.002)
    assert printed["start_ns"] == pytest.approx(HAND_START_AGAIN_NS, abs=0.002)
    assert printed["reset_hold_ns"] == pytest.approx(39.9, abs=0.002)
    assert printed["hold_margin_ns"] == pytest.approx(39.9 - HAND_START_AGAIN_NS, abs=0.003)


@pytest.mark.parametrize("options", [
    pytest.param({"resets": ()}, id="never-reset"),
    pytest.param({"releases": (40 * NS, 115 * NS, 165 * NS), "resets": (100.3 * NS, 140 * NS)},
                 id="released-while-en-is-low"),
    pytest.param({"releases": (165 * NS,), "resets": ()}, id="not-released-before-en-falls"),
    pytest.param({"releases": (40 * NS, 165 * NS), "resets": (90 * NS,)}, id="reset-before-en-falls"),
    pytest.param({"releases": (40 * NS,), "resets": (100.3 * NS,)}, id="never-released-again"),
    pytest.param({"en_falls": ()}, id="en-never-falls"),
])
def test_reenable_rejects_bad_run(tmp_path, options):
    with pytest.raises(ValueError):
        post.reenable(write_reenable(tmp_path, **options), VDD)


# CODES
# Code 17 sits 2 MHz above code 16, so that step is -2 MHz and the next one 24 MHz.
# Code 12 has the smallest swing.

CODE_FREQUENCY = {code: 1.95e9 - 11e6 * code for code in range(32)} | {17: 1.95e9 - 11e6 * 16 + 2e6}
CODE_SWING = {code: 0.6 + 0.005 * code for code in range(32)} | {12: 0.42}
STRESS = 2.6


def plateau(start, stop, level, ramp=100e-12):
    return [(0.0, 0.0), (start - ramp, 0.0), (start, level), (stop, level), (stop + ramp, 0.0)]


def codes_waveforms(stress=()):
    """stress holds (column, code, level, offset) plateaus, offset in ns from the slot end."""
    bursts, parts = [], [np.arange(0, 1310.5, 2) * NS]
    for code, end in post.SLOT_END.items():
        bursts.append((end - 12 * NS, CODE_FREQUENCY[code], 8, CODE_SWING[code]))
        # ring-up just after the code change, ahead of the window
        bursts.append((end - 37 * NS, CODE_FREQUENCY[code] + 40e6, 4, 1.0))
    parts += [sine_grid(start, frequency, periods) for start, frequency, periods, _ in bursts]

    corners = {}
    for column, code, level, offset in stress:
        end = post.SLOT_END[code] + offset * NS
        corners[column] = plateau(end, end + 2 * NS, level)
        parts.append(corner_times(corners[column]))

    time = grid(*parts)
    diff = sum(sine(time, *burst) for burst in bursts)
    columns = {name: np.zeros_like(time) for name in CODES_COLUMNS}
    columns |= tank_columns(diff)
    for column, shape in corners.items():
        columns[column] = pwl(time, shape)
    return time, columns


def write_codes(folder, stress=()):
    write_wrdata(folder / "codes.dat", *codes_waveforms(stress))
    return folder


def test_codes_prints_the_figures(tmp_path, capsys):
    post.codes(write_codes(tmp_path), VDD)
    printed = figures(capsys.readouterr().out)
    assert printed["fmax_ghz"] == pytest.approx(1.95, abs=1e-6)
    assert printed["fmin_ghz"] == pytest.approx(1.609, abs=1e-6)
    assert printed["max_step_mhz"] == pytest.approx(24.0, abs=1e-3)
    assert printed["min_step_mhz"] == pytest.approx(-2.0, abs=1e-3)
    assert printed["min_swing_v"] == pytest.approx(0.42, abs=1e-4)
    # tank against the 0 V tail, at the largest swing (code 31)
    assert printed["max_device_v"] == pytest.approx(VDD + CODE_SWING[31] / 2, abs=1e-4)


def test_codes_table_follows_the_slots(tmp_path, capsys):
    post.codes(write_codes(tmp_path), VDD)
    rows = re.findall(r"code\s+(\d+): (\S+) GHz, swing (\S+) V", capsys.readouterr().out)
    assert len(rows) == 32
    for code, carrier, swing in rows:
        assert float(carrier) == pytest.approx(CODE_FREQUENCY[int(code)] / 1e9, abs=1e-6)
        assert float(swing) == pytest.approx(CODE_SWING[int(code)], abs=1e-4)


# The 3.3 V spike sits 2 ns after a slot end, where the next code is still settling.
@pytest.mark.parametrize("label, column, code", [
    pytest.param("tail_gd", "v(xdut.xvco.xcore_tailgate)", 25, id="early-pair-early-slot"),
    pytest.param("fine_varactor", "v(xdut.xvco.xtank_finegp)", 3, id="late-pair-late-slot"),
])
def test_codes_worst_device_pair(tmp_path, capsys, label, column, code):
    stress = [(column, code, STRESS, -6), ("v(xdut.xvco.xtank_g0)", 10, 3.3, 2)]
    post.codes(write_codes(tmp_path, stress), VDD)
    printed = capsys.readouterr().out
    assert figures(printed)["max_device_v"] == pytest.approx(STRESS, abs=1e-4)
    assert re.search(r"worst device pair: (\S+)", printed)[1] == label


# CALIBRATION
# en rises at 5.1 ns and enlogic at 51.9 ns. div4 rises every 2.2 ns from 20.3 ns,
# so its 5th rise after enlogic is at 62.1 ns. ref rises every 400 ns. The code
# searches 16, 24, 20, 18 and ends at 19.

REFERENCE = 400 * NS
DIV4_FIRST = 20.3 * NS
DIV4_PERIOD = 2.2 * NS
ARMED = 62.1 * NS
SEARCH = 2005 * NS  # first accepted ref edge to done
FINAL_CODE = 19
TARGET = 1.8e9
CAL_STOP = 2560 * NS


def calibration_waveforms(carrier=1.7968e9, ref_first=25 * NS, done=None, done_falls=(), div4_stop=75 * NS,
                          vdd=VDD):
    accepted = ref_first if ref_first > ARMED else ref_first + REFERENCE
    done = [accepted + SEARCH] if done is None else done
    trial = accepted + 5 * NS
    rises = np.arange(ref_first, CAL_STOP - REFERENCE / 2, REFERENCE)
    signals = {
        "v(en)": logic([EN_RISE], [], vdd),
        "v(enlogic)": logic([RELEASE], [], vdd),
        "v(div4)": clock(DIV4_FIRST, DIV4_PERIOD, div4_stop, vdd),
        "v(ref)": logic(rises, rises + REFERENCE / 2, vdd, ramp=0.4 * NS),
        "v(done)": logic(done, done_falls, vdd),
        "v(c4)": logic([trial], [], vdd),
        "v(c3)": logic([trial + REFERENCE], [trial + 2 * REFERENCE], vdd),
        "v(c2)": logic([trial + 2 * REFERENCE], [trial + 3 * REFERENCE], vdd),
        "v(c1)": logic([trial + 3 * REFERENCE], [], vdd),
        "v(c0)": logic([trial + 4 * REFERENCE], [], vdd),
        # the supply falls from 8 mA to 5 mA over the 25 ns after done
        "i(vsup)": [(0.0, -8e-3), (done[0], -8e-3), (done[0] + 25 * NS, -5e-3)],
    }

    # An earlier burst at another frequency must stay out of the carrier
    periods = int(109 * NS * carrier)
    bursts = [(2380 * NS, 1.75e9, 35, 0.6), (2450 * NS, carrier, periods, 0.6)]
    time = grid(np.arange(0, CAL_STOP / NS + 0.5, 5) * NS,
                *[sine_grid(start, frequency, count) for start, frequency, count, _ in bursts],
                corner_times(*signals.values()))
    diff = sum(sine(time, *burst) for burst in bursts)
    columns = tank_columns(diff, vdd) | {name: pwl(time, corners) for name, corners in signals.items()}
    return time, {name: columns[name] for name in CAL_COLUMNS}


def write_calibration(folder, **options):
    write_wrdata(folder / "cal.dat", *calibration_waveforms(**options))
    return folder


@pytest.fixture
def target(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FTARGET", f"{TARGET:.6e}")


@pytest.mark.parametrize("carrier, error_mhz", [
    pytest.param(1.7968e9, -3.2, id="below-target"),
    pytest.param(1.8123e9, 12.3, id="above-target"),
])
def test_calibration_prints_the_figures(tmp_path, capsys, target, carrier, error_mhz):
    post.calibration(write_calibration(tmp_path, carrier=carrier), VDD)
    printed = figures(capsys.readouterr().out)
    assert printed["code"] == FINAL_CODE
    assert printed["carrier_ghz"] == pytest.approx(carrier / 1e9, abs=2e-6)
    assert printed["carrier_error_mhz"] == pytest.approx(error_mhz, abs=0.002)
    # armed 57 ns after en, one reference period, then 2005 ns from the first accepted edge
    assert printed["armed_ns"] == pytest.approx(57.0, abs=0.01)
    assert printed["settle_us"] == pytest.approx(2.462, abs=2e-4)
    assert printed["settle_seen_us"] == pytest.approx(2.4249, abs=2e-4)
    assert printed["power_mw"] == pytest.approx(9.0, abs=0.001)


@pytest.mark.parametrize("ref_first, seen_us", [
    pytest.param(25 * NS, 2.4249, id="ref-high-at-arming"),
    pytest.param(125 * NS, 2.1249, id="ref-low-at-arming"),
])
def test_calibration_first_accepted_edge(tmp_path, capsys, target, ref_first, seen_us):
    post.calibration(write_calibration(tmp_path, ref_first=ref_first), VDD)
    printed = figures(capsys.readouterr().out)
    assert printed["settle_us"] == pytest.approx(2.462, abs=2e-4)
    assert printed["settle_seen_us"] == pytest.approx(seen_us, abs=2e-4)


def test_calibration_power_scales_with_supply(tmp_path, capsys, target):
    post.calibration(write_calibration(tmp_path, vdd=1.62), 1.62)
    printed = figures(capsys.readouterr().out)
    assert printed["power_mw"] == pytest.approx(8.1, abs=0.001)
    assert printed["code"] == FINAL_CODE


@pytest.mark.parametrize("options", [
    pytest.param({"done": [2430 * NS, 2450 * NS], "done_falls": [2440 * NS]}, id="done-twice"),
    pytest.param({"done": [2470 * NS]}, id="done-too-late"),
    pytest.param({"div4_stop": 58 * NS}, id="div4-stops-before-arming"),
])
def test_calibration_rejects_bad_run(tmp_path, target, options):
    with pytest.raises(ValueError):
        post.calibration(write_calibration(tmp_path, **options), VDD)


def test_calibration_needs_the_target(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FTARGET", raising=False)
    with pytest.raises(KeyError):
        post.calibration(write_calibration(tmp_path), VDD)


# BROKEN FILES, EVERY BENCH

BENCH_FILES = {
    "startup": (post.startup, "startup.dat", startup_waveforms),
    "reenable": (post.reenable, "reenable.dat", reenable_waveforms),
    "codes": (post.codes, "codes.dat", codes_waveforms),
    "cal": (post.calibration, "cal.dat", calibration_waveforms),
}


@pytest.mark.parametrize("bench", BENCH_FILES)
def test_missing_file(tmp_path, target, bench):
    function, _, _ = BENCH_FILES[bench]
    with pytest.raises(ValueError):
        function(tmp_path, VDD)


@pytest.mark.parametrize("kind", ["number", "short"])
@pytest.mark.parametrize("bench", BENCH_FILES)
def test_garbled_line(tmp_path, target, bench, kind):
    function, name, waveforms = BENCH_FILES[bench]
    write_wrdata(tmp_path / name, *waveforms())
    garble(tmp_path / name, kind)
    with pytest.raises(ValueError):
        function(tmp_path, VDD)


@pytest.mark.parametrize("bench, column", [
    ("startup", "v(tankn)"),
    ("startup", "v(enlogic)"),
    ("reenable", "v(tankp)"),
    ("reenable", "v(en)"),
    ("codes", "v(tankp)"),
    ("codes", "v(xdut.xdiv1.mn)"),
    ("cal", "v(ref)"),
    ("cal", "v(c2)"),
    ("cal", "i(vsup)"),
])
def test_missing_column(tmp_path, target, bench, column):
    function, name, waveforms = BENCH_FILES[bench]
    time, columns = waveforms()
    del columns[column]
    write_wrdata(tmp_path / name, time, columns)
    with pytest.raises((KeyError, ValueError)):
        function(tmp_path, VDD)


# DECKS AGAINST THE SCRIPT

def deck_fields(deck):
    text = re.sub(r"\n\+", " ", (BENCHES / deck).read_text())
    return [line.split() for line in text.lower().splitlines() if line.strip()]


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


@pytest.mark.parametrize("deck, columns", [
    ("startup.sp", STARTUP_COLUMNS),
    ("vco.sp", ["v(tankp)", "v(tankn)"]),
    ("reenable.sp", REENABLE_COLUMNS),
    ("codes.sp", CODES_COLUMNS),
    ("cal.sp", CAL_COLUMNS),
])
def test_deck_writes_the_columns(deck, columns):
    written = [fields for fields in deck_fields(deck) if fields[0] == "wrdata"]
    assert len(written) == 1
    assert set(columns) <= set(written[0][2:])


@pytest.mark.parametrize("deck, stop", [
    ("startup.sp", post.STARTUP_WINDOWS[0][1]),
    ("vco.sp", post.STARTUP_WINDOWS[0][1]),
    ("reenable.sp", post.REENABLE_WINDOW[1]),
    ("codes.sp", max(post.SLOT_END.values())),
])
def test_deck_runs_to_the_last_window(deck, stop):
    tran = [fields for fields in deck_fields(deck) if fields[0] == ".tran"]
    assert len(tran) == 1
    assert seconds(tran[0][2]) >= stop * (1 - 1e-9)
