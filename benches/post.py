#!/usr/bin/env python3
"""Figures of the macro benches, from the waveforms that each deck writes into SIGNOFF_DIR."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import wlmeasure as wm  # noqa: E402

HYSTERESIS = 0.05  # V, differential, on the tank


def tank(data):
    return data["time"], data["v(tankp)"] - data["v(tankn)"]


# The deck steps from code 31 to code 0 at 80 ns. The code-31 window opens 60 ns after
# en, the plan's time to full swing, because at ss and 85 C the tank can start after
# 50 ns and the first divider's free-running edges would enter an earlier count.
# The code-0 window is 15 ns, about as long as the code-31 one.
STARTUP_WINDOWS = {31: (65e-9, 78e-9), 0: (105e-9, 120e-9)}


def start_and_hold(time, diff, enlogic, en_rise, vdd, window):
    """Time from en_rise until the tank has 90% of its swing in window, and until the logic is released."""
    start = wm.settle_time(time, diff, en_rise, 0.9, *window)
    releases = wm.rising_crossings(time, enlogic, vdd / 2, 0.1 * vdd, en_rise)
    if len(releases) == 0:
        raise ValueError(f"the logic is not released after en rises at {en_rise * 1e9:.1f} ns")
    return start, releases[0] - en_rise


def print_hold(start, hold):
    print(f"start_ns = {start * 1e9:.3f}")
    print(f"reset_hold_ns = {hold * 1e9:.3f}")
    print(f"hold_margin_ns = {(hold - start) * 1e9:.3f}")


def startup(folder, vdd):
    """Divide ratio at code 31 and code 0, swing and start-up time at code 31, and the reset hold."""
    data = wm.read_wrdata(folder / "startup.dat")
    time, diff = tank(data)
    en_rise = wm.rising_crossings(time, data["v(en)"], vdd / 2, 0.1 * vdd)[0]

    ratios = {}
    for code, (start, stop) in STARTUP_WINDOWS.items():
        carrier = wm.frequency(time, diff, 0.0, HYSTERESIS, start, stop)
        divided = wm.frequency(time, data["v(div4)"], vdd / 2, 0.1 * vdd, start, stop)
        ratios[code] = carrier / divided
        print(f"tank_ghz_code{code} = {carrier / 1e9:.6f}")
        print(f"div_ratio_code{code} = {ratios[code]:.6f}")

    worst = max(ratios.values(), key=lambda ratio: abs(ratio - 4))
    print(f"div_ratio = {worst:.6f}")
    print(f"swing_v = {wm.peak_swing(time, diff, *STARTUP_WINDOWS[31]):.6f}")
    print_hold(*start_and_hold(time, diff, data["v(enlogic)"], en_rise, vdd, STARTUP_WINDOWS[31]))


# RE-ENABLE
REENABLE_WINDOW = (198e-9, 218e-9)  # settled swing after en rises again at 125 ns


def falling_crossings(t, v, level, hysteresis, t0=None, t1=None):
    return wm.rising_crossings(t, -np.asarray(v), -level, hysteresis, t0, t1)


def reenable(folder, vdd):
    """Reset hold after en falls for 25 ns once the tank runs and rises again."""
    data = wm.read_wrdata(folder / "reenable.dat")
    time, diff = tank(data)
    en, enlogic = data["v(en)"], data["v(enlogic)"]
    half, hysteresis = vdd / 2, 0.1 * vdd

    rises = wm.rising_crossings(time, en, half, hysteresis)
    falls = falling_crossings(time, en, half, hysteresis)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise ValueError(f"en must rise, fall and rise again, not rise {len(rises)} and fall {len(falls)} times")
    first, fall, second = rises[0], falls[0], rises[1]

    released = wm.rising_crossings(time, enlogic, half, hysteresis, first, fall)
    if len(released) == 0:
        raise ValueError("the logic is not released before en falls")
    resets = falling_crossings(time, enlogic, half, hysteresis, released[0], second)
    if len(resets) == 0:
        raise ValueError("the logic is not reset while en is low")
    reset = resets[0]
    if reset < fall - 1e-9:
        raise ValueError(f"the logic is reset at {reset * 1e9:.1f} ns, before en falls")
    if len(wm.rising_crossings(time, enlogic, half, hysteresis, reset, second)):
        raise ValueError("the logic is released while en is low")

    print(f"reset_ns = {(reset - fall) * 1e9:.3f}")
    print_hold(*start_and_hold(time, diff, enlogic, second, vdd, REENABLE_WINDOW))


# CODES
# Slot of code c: code 31 until 70 ns, then code 31 - k from 30 + 40k ns.
SLOT_END = {31 - k: (70 + 40 * k) * 1e-9 for k in range(32)}
MEASURE = 14e-9

STRESS_PAIRS = [
    # cross-coupled pair, gate-source, gate-drain, drain-source
    ("core_gs", "v(tankn)", "v(xdut.xvco.xcore_tail)"),
    ("core_gs", "v(tankp)", "v(xdut.xvco.xcore_tail)"),
    ("core_gd", "v(tankn)", "v(tankp)"),
    ("core_ds", "v(tankp)", "v(xdut.xvco.xcore_tail)"),
    ("core_ds", "v(tankn)", "v(xdut.xvco.xcore_tail)"),
    # tail and enable switch
    ("tail_ds", "v(xdut.xvco.xcore_taild)", "0"),
    ("tail_gd", "v(xdut.xvco.xcore_tailgate)", "v(xdut.xvco.xcore_taild)"),
    ("enable_gs", "v(en)", "v(xdut.xvco.xcore_taild)"),
    ("enable_gd", "v(en)", "v(xdut.xvco.xcore_tail)"),
    ("enable_ds", "v(xdut.xvco.xcore_tail)", "v(xdut.xvco.xcore_taild)"),
    # fixed capacitors and varactors, gate to the joined source, drain and well
    ("fixed_cap", "v(tankp)", "v(xdut.xvco.xtank_vacc)"),
    ("fixed_cap", "v(tankn)", "v(xdut.xvco.xtank_vacc)"),
    ("mod_varactor", "v(xdut.xvco.xtank_modgp)", "v(vmodp)"),
    ("mod_varactor", "v(vmodn)", "v(xdut.xvco.xtank_modwn)"),
    ("fine_varactor", "v(xdut.xvco.xtank_finegp)", "v(vfine)"),
    ("fine_varactor", "v(xdut.xvco.xtank_finegn)", "v(vfine)"),
    # bank switch of the single LSB unit. Its gate driver carries one unit, so its gate
    # rings most; the MSB units' nodes have no name in the extracted core, because
    # the match cannot tell 16 equal units apart.
    ("bank_lsb_gs", "v(xdut.xvco.xtank_g0)", "v(xdut.xvco.xtank_xu0_0_a)"),
    ("bank_lsb_gd", "v(xdut.xvco.xtank_g0)", "v(xdut.xvco.xtank_xu0_0_b)"),
    ("bank_lsb_ds", "v(xdut.xvco.xtank_xu0_0_a)", "v(xdut.xvco.xtank_xu0_0_b)"),
    # buffer input pair
    ("buffer_gs", "v(tankp)", "v(xdut.xbuf.tail)"),
    ("buffer_gs", "v(tankn)", "v(xdut.xbuf.tail)"),
    ("buffer_gd", "v(tankp)", "v(outn)"),
    ("buffer_gd", "v(tankn)", "v(outp)"),
    ("buffer_ds", "v(outn)", "v(xdut.xbuf.tail)"),
    ("buffer_ds", "v(outp)", "v(xdut.xbuf.tail)"),
    # first divider, clock and sense devices
    ("divider_clock_gs", "v(xdut.xdiv1.clkp)", "v(xdut.xdiv1.mt)"),
    ("divider_clock_gd", "v(xdut.xdiv1.clkp)", "v(xdut.xdiv1.ms)"),
    ("divider_clock_ds", "v(xdut.xdiv1.ms)", "v(xdut.xdiv1.mt)"),
    ("divider_sense_ds", "v(xdut.xdiv1.mn)", "v(xdut.xdiv1.ms)"),
]


def codes(folder, vdd):
    """Frequency, swing and worst device voltage of every code, in the last 14 ns of its slot."""
    data = wm.read_wrdata(folder / "codes.dat")
    time, diff = tank(data)
    carrier, swing = {}, {}
    for code, end in SLOT_END.items():
        carrier[code] = wm.frequency(time, diff, 0.0, HYSTERESIS, end - MEASURE, end)
        swing[code] = wm.peak_swing(time, diff, end - MEASURE, end)
    steps = [carrier[code] - carrier[code + 1] for code in range(31)]

    print(f"fmax_ghz = {carrier[0] / 1e9:.6f}")
    print(f"fmin_ghz = {carrier[31] / 1e9:.6f}")
    print(f"max_step_mhz = {max(steps) / 1e6:.4f}")
    print(f"min_step_mhz = {min(steps) / 1e6:.4f}")
    print(f"min_swing_v = {min(swing.values()):.5f}")

    # Stress is taken in the settled window of each code. The code changes themselves
    # overshoot the rail by about 50 mV for tens of ps at the switch gates, which is
    # not the stress of every carrier cycle that this figure bounds.
    data["0"] = 0 * time
    label, worst = max((wm.worst_pair_voltage(data, STRESS_PAIRS, end - MEASURE, end) for end in SLOT_END.values()),
                       key=lambda found: found[1])
    print(f"max_device_v = {worst:.4f}")
    print(f"worst device pair: {label}")
    for code in range(32):
        print(f"code {code:2d}: {carrier[code] / 1e9:.6f} GHz, swing {swing[code]:.4f} V")


# RANGE ENDS
RANGE_WINDOW = 30e-9   # s, the end of each run
RANGE_HELD = 100e-9    # s, shortest run, by which the tank and the varactor bias have settled


def range_ends(folder, vdd):
    """Frequency and swing of code 31 and code 0, each held from its own operating point, over the run's last 30 ns."""
    carrier, swing = {}, {}
    for code in (31, 0):
        time, diff = tank(wm.read_wrdata(folder / f"range{code}.dat"))
        if time[-1] < RANGE_HELD - 1e-12:
            raise ValueError(f"range{code}.dat ends at {time[-1] * 1e9:.1f} ns, before {RANGE_HELD * 1e9:.0f} ns")
        window = (time[-1] - RANGE_WINDOW, time[-1])
        carrier[code] = wm.frequency(time, diff, 0.0, HYSTERESIS, *window)
        swing[code] = wm.peak_swing(time, diff, *window)
        print(f"code {code:2d}: {carrier[code] / 1e9:.6f} GHz, swing {swing[code]:.4f} V")
    print(f"fmax_ghz = {carrier[0] / 1e9:.6f}")
    print(f"fmin_ghz = {carrier[31] / 1e9:.6f}")
    print(f"min_swing_v = {min(swing.values()):.5f}")


# CODE CHANGES
CODE_CHANGES = {"31 to 0": 80e-9, "0 to 31": 480e-9}  # s, each code is then held for 400 ns
SETTLE_AFTER = 100e-9
SETTLE_WINDOW = 30e-9


def code_settling(folder, vdd):
    """Carrier 100 ns after each code change against the same code near the end of its hold."""
    time, diff = tank(wm.read_wrdata(folder / "codestep.dat"))
    worst = 0.0
    for name, change in CODE_CHANGES.items():
        early_start = change + SETTLE_AFTER
        late_end = change + 400e-9
        early = wm.frequency(time, diff, 0.0, HYSTERESIS, early_start, early_start + SETTLE_WINDOW)
        late = wm.frequency(time, diff, 0.0, HYSTERESIS, late_end - SETTLE_WINDOW, late_end)
        moved = (late - early) / 1e6
        print(f"code {name}: {early / 1e9:.6f} GHz after 100 ns, {late / 1e9:.6f} GHz after 370 ns, {moved:+.3f} MHz")
        worst = max(worst, abs(moved))
    print(f"settle_mhz = {worst:.4f}")


# CALIBRATION
REFERENCE_PERIOD = 400e-9
ARMING_EDGES = 5  # div4 edges from the logic's en to arming, two for the reset synchroniser, two to arm, one spare
ACCEPT_EDGES = 3  # the logic already takes a ref rise that comes after the third div4 edge
TAIL = 100e-9     # carrier and power are taken over the last 100 ns


def calibration(folder, vdd):
    """Carrier, code and settling time of one calibration, and the supply power after done."""
    data = wm.read_wrdata(folder / "cal.dat")
    time, diff = tank(data)
    target = float(os.environ["SIGNOFF_FTARGET"])
    half, hysteresis = vdd / 2, 0.1 * vdd

    en_rise = wm.rising_crossings(time, data["v(en)"], half, hysteresis)[0]
    release = wm.rising_crossings(time, data["v(enlogic)"], half, hysteresis)[0]
    div4_edges = wm.rising_crossings(time, data["v(div4)"], half, hysteresis, release)
    if len(div4_edges) < ARMING_EDGES:
        raise ValueError("div4 does not run after the logic is released")
    armed = div4_edges[ARMING_EDGES - 1]
    first_edge = wm.rising_crossings(time, data["v(ref)"], half, hysteresis, div4_edges[ACCEPT_EDGES - 1])[0]
    done_edges = wm.rising_crossings(time, data["v(done)"], half, hysteresis)
    if len(done_edges) != 1:
        raise ValueError(f"done rose {len(done_edges)} times")
    done = done_edges[0]
    if time[-1] - done < TAIL:
        raise ValueError(f"done at {done * 1e9:.1f} ns leaves less than {TAIL * 1e9:.0f} ns to measure")

    code = sum(int(data[f"v(c{bit})"][-1] > half) << bit for bit in range(5))
    carrier = wm.frequency(time, diff, 0.0, HYSTERESIS, time[-1] - TAIL, time[-1])
    window = time >= time[-1] - TAIL
    power = -vdd * float(np.mean(data["i(vsup)"][window]))

    print(f"code = {code}")
    print(f"carrier_ghz = {carrier / 1e9:.6f}")
    print(f"carrier_error_mhz = {(carrier - target) / 1e6:.3f}")
    print(f"settle_us = {((armed - en_rise) + REFERENCE_PERIOD + (done - first_edge)) * 1e6:.4f}")
    print(f"settle_seen_us = {(done - en_rise) * 1e6:.4f}")
    print(f"armed_ns = {(armed - en_rise) * 1e9:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


# PHASE NOISE ESTIMATE
NOISE_OFFSET = 400e3  # Hz
TANK_INDUCTANCE = 3e-9  # H, differential
NOISE_WINDOW = (45e-9, 60e-9)  # s, end of the 60 ns transient
PRINTED = re.compile(r"\s*(\S+)\s*=\s*(\S+)\s*")


def phase_noise_dbc(noise_density, carrier, amplitude, offset=NOISE_OFFSET, inductance=TANK_INDUCTANCE):
    """Linear time-invariant phase noise of a parallel LC tank, in dBc/Hz.

    noise_density is the differential noise current across the tank (A/rtHz),
    amplitude the peak differential tank voltage. The differential tank
    capacitance follows from the carrier and the inductance.
    """
    for name, value in {"noise density": noise_density, "carrier": carrier, "amplitude": amplitude,
                        "offset": offset, "inductance": inductance}.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value}")
    capacitance = 1 / ((2 * math.pi * carrier) ** 2 * inductance)
    charge = capacitance * amplitude
    return 10 * math.log10(noise_density ** 2 / (4 * charge ** 2 * (2 * math.pi * offset) ** 2))


def read_printed(path):
    """Lines 'name = number' that an ngspice print writes into a file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.fullmatch(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: not a line 'name = number'")
        found[match[1]] = value
    if not found:
        raise ValueError(f"{path}: empty file")
    return found


def noise(folder, vdd):
    """Estimate only: .noise at the balanced operating point, taken at the transient's carrier and amplitude."""
    operating = read_printed(folder / "noise_op.txt")
    for name in ("v(en)", "v(tankp)", "v(tankn)"):
        if name not in operating:
            raise ValueError(f"{name} missing from noise_op.txt")
    if operating["v(en)"] < vdd / 2:
        raise ValueError(f"en is {operating['v(en)']:.3f} V at the noise operating point, the core is off")
    if abs(operating["v(tankp)"] - operating["v(tankn)"]) > 0.01:
        raise ValueError("the noise operating point is not balanced")

    time, diff = tank(wm.read_wrdata(folder / "noise_tran.dat"))
    carrier = wm.frequency(time, diff, 0.0, HYSTERESIS, *NOISE_WINDOW)
    amplitude = wm.peak_swing(time, diff, *NOISE_WINDOW)

    spectrum = wm.read_wrdata(folder / "noise_spectrum.dat")
    if "frequency" not in spectrum or "inoise_spectrum" not in spectrum:
        raise ValueError("noise_spectrum.dat needs the columns frequency and inoise_spectrum")
    band = spectrum["frequency"]
    if not band[0] <= carrier <= band[-1]:
        raise ValueError(f"carrier {carrier / 1e9:.4f} GHz outside the noise band")
    density = float(np.interp(carrier, band, spectrum["inoise_spectrum"]))

    print(f"pn_f0_ghz = {carrier / 1e9:.6f}")
    print(f"pn_amplitude_v = {amplitude:.6f}")
    print(f"noise_current_pa_rthz = {density * 1e12:.4f}")
    print(f"pn_400k_dbc = {phase_noise_dbc(density, carrier, amplitude):.3f}")


def vco(folder, vdd):
    """Swing of the drawn core alone at code 31 and at code 0, in the windows of the startup bench."""
    time, diff = tank(wm.read_wrdata(folder / "vco.dat"))
    swing = {code: wm.peak_swing(time, diff, *window) for code, window in STARTUP_WINDOWS.items()}
    for code, value in swing.items():
        print(f"swing_v_code{code} = {value:.6f}")
    print(f"min_swing_v = {min(swing.values()):.6f}")


# MODULATION VARACTOR C-V
# Swings are peak volts at the varactor, biases its Vgw at rest.
CV_SWINGS = (0.25, 0.30, 0.35, 0.40)
CV_BIASES = tuple(round(0.05 * step, 2) for step in range(-2, 9))
CV_DELTA = 0.01  # V, half the step of the slope's central difference


def weighted_capacitance(vgw, capacitance, bias, swing, steps=256):
    """Large-signal capacitance at the first harmonic: (1/pi) times the integral of C(bias + A cos t) sin^2 t over a cycle."""
    phase = (np.arange(steps) + 0.5) * 2 * math.pi / steps
    volts = bias + swing * np.cos(phase)
    if volts.min() < vgw[0] or volts.max() > vgw[-1]:
        raise ValueError(f"{bias:+.3f} V with {swing:.3f} V of swing leaves the C-V's {vgw[0]:+.3f} to {vgw[-1]:+.3f} V")
    return 2 * float(np.mean(np.interp(volts, vgw, capacitance) * np.sin(phase) ** 2))


def weighted_slope(vgw, capacitance, bias, swing, delta=CV_DELTA):
    upper = weighted_capacitance(vgw, capacitance, bias + delta, swing)
    lower = weighted_capacitance(vgw, capacitance, bias - delta, swing)
    return (upper - lower) / (2 * delta)


def accumulation_edge(vgw, capacitance):
    """Vgw of the steepest small-signal slope, the middle of the accumulation edge."""
    slope = np.gradient(capacitance, vgw)
    return float(vgw[int(np.argmax(slope))])


def capacitance_voltage(folder, vdd):
    """Accumulation edge, small-signal slope at rest and the swing-weighted slope against bias, of one varactor."""
    data = wm.read_wrdata(folder / "cv.dat")
    if set(data) != {"vgw", "c_ff"}:
        raise ValueError(f"cv.dat holds {', '.join(data)}, not vgw and c_ff")
    # read_wrdata has checked that the bias rises and that every value is a finite number
    vgw, capacitance = data["vgw"], data["c_ff"]
    if len(vgw) < 5:
        raise ValueError(f"cv.dat holds {len(vgw)} bias points, at least 5 needed")
    if np.any(capacitance <= 0):
        raise ValueError("C-V holds a capacitance that is not positive")
    for swing in CV_SWINGS:
        for bias in CV_BIASES:
            print(f"swing {swing:.2f} V, bias {bias:+.2f} V: C {weighted_capacitance(vgw, capacitance, bias, swing):7.2f} fF, "
                  f"slope {weighted_slope(vgw, capacitance, bias, swing):7.2f} fF/V")
    print(f"edge_vgw_v = {accumulation_edge(vgw, capacitance):.3f}")
    print(f"c_at_0_ff = {float(np.interp(0.0, vgw, capacitance)):.3f}")
    print(f"slope_at_0_ff_per_v = {float(np.interp(0.0, vgw, np.gradient(capacitance, vgw))):.3f}")


BENCHES = {"vco": vco, "startup": startup, "reenable": reenable, "codes": codes, "range": range_ends,
           "codestep": code_settling, "cal": calibration, "noise": noise, "cv": capacitance_voltage}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]](Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
