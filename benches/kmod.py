#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wlmeasure as wm  # noqa: E402

BITS = 5
STEP = 6e-12  # s, tran tmax of the code search, over 80 points a carrier cycle
# The sweep measures differences of the carrier. The trapezoidal rule lowers a
# frequency by the factor 1 - (w h)^2 / 12, which scales the gain by
# 1 - (w h)^2 / 4, 0.3% at 10 ps and 1.8 GHz, and leaves its linearity alone.
SWEEP_STEP = 10e-12
HYSTERESIS = 0.05  # V, differential, on the tank
RUNNING = 30e-9  # s, the tank runs from here
TRIAL_STOP = 45e-9
SWEEP_START = 200e-9  # s, after start-up; the varactors' bias x is held by the vacc loop, and vcm settles in 40 ns
TRIAL_CYCLES = 20
# The sweep visits -35, 70, 0, -70 and 35 mV, so that level and time are
# uncorrelated and a drift that is linear or quadratic in time leaves the
# fitted slope alone. 0 mV comes first and last to measure that drift.
LEVELS = (0.0, -0.035, 0.070, 0.0, -0.070, 0.035, 0.0)  # V, differential vmod in order
SWEEP = slice(1, 6)  # the five levels of the fit
CENTRE = 3  # the 0 mV point inside the sweep, also its middle in time
SETTLE = 20e-9  # s, after each vmod step: vmod reaches the varactors through 1 kohm in about 1 ns
# 200 cycles made the sweep 1.16 us long against 0.75 us, and gave a gain under
# 1% apart at tt 1.80 GHz and ss_cold 1.90 GHz (doc/notes/ci-time.md).
CYCLES = 100
MARGIN = 1.05  # window length over CYCLES periods at the target
EDGE = 1e-9
COMMON = 0.9  # V, vmp and vmn at vmod = 0
LEVEL_TOLERANCE = 1e-3  # V, on vmodp - vmodn inside a window

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted|without convergence|timestep too small|"
                   r"singular matrix|no such command|unable to open|is not a valid|^\s*undefined parameter|"
                   r"too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    pass


class Segment(NamedTuple):
    level: float
    step: float
    start: float
    stop: float


# CODE SEARCH

def keep_bit(carrier, target):
    """A set bit lowers the carrier, so it stays while the carrier is still at or above the target."""
    return carrier >= target


def calibrate(measure, target, bits=BITS):
    """Binary search, MSB first. measure(code) gives the carrier; returns the code and the trials."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        carrier = measure(trial)
        trials.append((trial, carrier))
        if keep_bit(carrier, target):
            code = trial
    return code, trials


# SWEEP TIMING

def schedule(carrier, levels=LEVELS):
    """One segment per level: the step, then SETTLE, then a window of at least CYCLES periods."""
    length = MARGIN * CYCLES / carrier
    segments = []
    time = SWEEP_START
    for level in levels:
        start = time + SETTLE
        segments.append(Segment(level, time, start, start + length))
        time = start + length
    return segments


def pwl(segments, sign):
    """PWL pairs for vmp (sign +1) or vmn (sign -1), each half of the differential level."""
    points = [(0.0, COMMON + sign * segments[0].level / 2)]
    for before, after in zip(segments, segments[1:]):
        points.append((after.step, COMMON + sign * before.level / 2))
        points.append((after.step + EDGE, COMMON + sign * after.level / 2))
    return points


def pwl_vector(points):
    return "[ " + " ".join(f"{time:.12g} {volts:.12g}" for time, volts in points) + " ]"


# FIGURES

def modulation_figures(segments, carriers):
    """Gain (MHz/V, positive when the carrier rises with vmod), nonlinearity (%), repeatability (kHz) and drift.

    The drift rate is taken from the 0 mV windows at both ends and removed
    before the nonlinearity is fitted. No order of five levels keeps a drift
    out of the residuals of a plain line fit, which sees the window's time
    as a second variable. nonlinearity_raw_pct is that uncorrected figure.
    """
    if len(carriers) != len(segments):
        raise BenchError(f"{len(carriers)} carriers for {len(segments)} levels")
    carriers = np.asarray(carriers, dtype=float)
    if not np.all(np.isfinite(carriers)):
        raise BenchError(f"carrier not a finite number: {carriers.tolist()}")
    levels = np.array([segment.level for segment in segments])
    if levels[0] != 0 or levels[-1] != 0:
        raise BenchError("the sweep must start and end at 0 mV")
    times = np.array([(segment.start + segment.stop) / 2 for segment in segments])
    if not np.all(np.diff(times) > 0):
        raise BenchError("the windows must follow each other in time")

    drift = (carriers[-1] - carriers[0]) / (times[-1] - times[0])  # Hz/s
    corrected = carriers - drift * (times - times[CENTRE])
    fit = wm.line_fit(levels[SWEEP], carriers[SWEEP])
    corrected_fit = wm.line_fit(levels[SWEEP], corrected[SWEEP])
    return {
        "gain_mhz_per_v": fit.slope / 1e6,
        "nonlinearity_pct": corrected_fit.nonlinearity_pct,
        "repeat_khz": (carriers[-1] - carriers[0]) / 1e3,
        "drift_khz_per_us": drift / 1e9,
        "nonlinearity_raw_pct": fit.nonlinearity_pct,
    }


def crossings(data, start, stop, cycles):
    """Rising differential tank crossings inside [start, stop], at least cycles + 1 of them."""
    time = data["time"]
    if time[-1] < stop:
        raise BenchError(f"data end at {time[-1]:.4g} s, before the window end {stop:.4g} s")
    times = wm.rising_crossings(time, data["v(tankp)"] - data["v(tankn)"], 0.0, HYSTERESIS, start, stop)
    if len(times) - 1 < cycles:
        raise BenchError(f"{max(len(times) - 1, 0)} carrier cycles in [{start:.4g}, {stop:.4g}] s, {cycles} needed")
    return times


def carrier(times):
    return (len(times) - 1) / (times[-1] - times[0])


def check_level(data, times, level):
    """The altered vmp and vmn must reach the pins, since a failed alter leaves them at 0.9 V.

    The pins carry about 0.1 V of carrier through the varactors and the 1k
    source resistors, so the mean over whole carrier cycles is compared.
    """
    time = data["time"]
    inside = (time >= times[0]) & (time <= times[-1])
    t = time[inside]
    v = data["v(vmodp)"][inside] - data["v(vmodn)"][inside]
    mean = float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))
    if abs(mean - level) > LEVEL_TOLERANCE:
        raise BenchError(f"vmodp - vmodn averages {mean * 1e3:.2f} mV in the {level * 1e3:.0f} mV window")


# DECKS

def deck(setup, name, code, stop, probes, alters=(), step=STEP):
    # The held code drives the bank's pins directly, since the bank buffers them
    # with its own inverters and kit buffers would add 30 MOSFETs to every point.
    bits = "\n".join(f"vcode{bit} b{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in reversed(range(BITS)))
    return f"""wrasse-lock modulation gain, code {code}
.include "{setup['header']}"
.include "{setup['netlist']}"
.include "{ROOT / 'cells/wrasse_lock.spice'}"
.include "{setup['library']}"
.include "{ROOT / 'benches/fixture.spice'}"

* CODE
{bits}

* KLU, as in the decks (doc/notes/ci-time.md)
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save {' '.join(probes)}
{chr(10).join(alters)}
tran {step:.6g} {stop:.12g} 0 {step:.6g}
wrdata {name}.dat {' '.join(f'v({probe})' for probe in probes)}
.endc
.end
"""


def simulate(setup, name, text, stop, step=STEP):
    folder = setup["folder"]
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit {done.returncode}, see {log}")
    errors = ERROR.findall(log.read_text(errors="replace"))
    if errors:
        raise BenchError(f"ngspice reported an error, see {log}")
    try:
        data = wm.read_wrdata(folder / f"{name}.dat")
    except ValueError as error:
        raise BenchError(str(error)) from None
    if data["time"][-1] < stop - step:
        raise BenchError(f"{name} stopped at {data['time'][-1]:.4g} s of {stop:.4g} s, see {log}")
    return data


def trial_carrier(setup, code):
    name = f"kmod_trial{code}"
    data = simulate(setup, name, deck(setup, name, code, TRIAL_STOP, ["tankp", "tankn"]), TRIAL_STOP)
    return carrier(crossings(data, RUNNING, TRIAL_STOP, TRIAL_CYCLES))


def sweep_carriers(setup, code, segments):
    alters = [f"alter @vmp[pwl] = {pwl_vector(pwl(segments, 1))}",
              f"alter @vmn[pwl] = {pwl_vector(pwl(segments, -1))}"]
    stop = segments[-1].stop + 1e-9
    text = deck(setup, "kmod_sweep", code, stop, ["tankp", "tankn", "vmodp", "vmodn"], alters, SWEEP_STEP)
    data = simulate(setup, "kmod_sweep", text, stop, SWEEP_STEP)
    carriers = []
    for segment in segments:
        times = crossings(data, segment.start, segment.stop, CYCLES)
        check_level(data, times, segment.level)
        carriers.append(carrier(times))
        middle = len(times) // 2
        drift = carrier(times[middle:]) - carrier(times[:middle + 1])
        print(f"vmod {segment.level * 1e3:+4.0f} mV: {carriers[-1] / 1e9:.6f} GHz, "
              f"second half of the window {drift / 1e3:+.1f} kHz from the first", flush=True)
    return carriers


# MAIN

def signoff_setup():
    """Run folder, header, netlist and kit cell library of a command bench; KeyError names a missing variable."""
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "library": Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    }


def main():
    try:
        setup = signoff_setup()
        target = float(os.environ["SIGNOFF_FTARGET"])
    except KeyError as error:
        sys.exit(f"kmod: {error.args[0]} is not set")
    except ValueError:
        sys.exit(f"kmod: SIGNOFF_FTARGET {os.environ['SIGNOFF_FTARGET']!r} is not a number")

    def measure(code):
        found = trial_carrier(setup, code)
        print(f"trial code {code:2d}: {found / 1e9:.6f} GHz", flush=True)
        return found

    try:
        code, _ = calibrate(measure, target)
        segments = schedule(target)
        carriers = sweep_carriers(setup, code, segments)
        figures = modulation_figures(segments, carriers)
    except (BenchError, ValueError) as error:
        sys.exit(f"kmod: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    print(f"kmod_code = {code}")
    print(f"kmod_carrier_ghz = {carriers[CENTRE] / 1e9:.6f}")


if __name__ == "__main__":
    main()
