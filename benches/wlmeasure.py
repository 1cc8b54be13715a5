import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


class LineFit(NamedTuple):
    slope: float
    intercept: float
    nonlinearity_pct: float


# FILE INPUT

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to numpy array, in file order, so the first
    key is the scale (time for a transient).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}:{header_line}: missing header (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:{header_line}: repeated column name")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} entries, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: non-numeric entry") from error
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: NaN or infinite entry")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")

    table = np.array(rows, dtype=float)
    if np.any(np.diff(table[:, 0]) <= 0):
        step = int(np.argmax(np.diff(table[:, 0]) <= 0))
        raise ValueError(f"{path}: scale {names[0]} does not increase after row {step + 1}")
    return {name: table[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# WAVEFORM HELPERS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("at least 2 samples needed")
    return t, v


def _window(t, v, t0, t1):
    t, v = _waveform(t, v)
    start = t[0] if t0 is None else t0
    stop = t[-1] if t1 is None else t1
    if stop <= start:
        raise ValueError(f"empty window [{start}, {stop}]")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples in [{start}, {stop}]")
    return t[inside], v[inside]


# EDGES AND FREQUENCY

def rising_crossings(t, v, level, hysteresis, t0=None, t1=None):
    """Rising crossings of level, counted as a Schmitt trigger would.

    A crossing is armed once v has been below level - hysteresis/2 and
    counts only when v then reaches level + hysteresis/2. The reported time
    is the last upward pass through level before that point, interpolated
    linearly. Only samples inside [t0, t1] are seen.
    """
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    t, v = _window(t, v, t0, t1)
    low = level - hysteresis / 2
    high = level + hysteresis / 2

    times = []
    armed = False
    candidate = None
    for index in range(len(v)):
        if not armed:
            armed = v[index] < low
            continue
        if index > 0 and v[index - 1] < level <= v[index]:
            fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
            candidate = t[index - 1] + fraction * (t[index] - t[index - 1])
        if candidate is not None and v[index] >= high:
            times.append(candidate)
            armed = False
            candidate = None
    return np.array(times)


def frequency(t, v, level, hysteresis, t0, t1):
    """Mean frequency from the rising crossings inside [t0, t1]."""
    times = rising_crossings(t, v, level, hysteresis, t0, t1)
    if len(times) < 3:
        raise ValueError(f"{len(times)} rising crossings in [{t0}, {t1}], at least 3 needed")
    return (len(times) - 1) / (times[-1] - times[0])


# AMPLITUDE

def peak_swing(t, v, t0, t1):
    """Half the peak-to-peak excursion of v over [t0, t1]."""
    _, v = _window(t, v, t0, t1)
    return (np.max(v) - np.min(v)) / 2


def settle_time(t, v, t_start, fraction, t0_final, t1_final):
    """Time from t_start until |v| first reaches fraction of the final peak swing."""
    t, v = _waveform(t, v)
    target = fraction * peak_swing(t, v, t0_final, t1_final)
    if target <= 0:
        raise ValueError("target amplitude must be positive")

    reached = np.nonzero((t >= t_start) & (np.abs(v) >= target))[0]
    if reached.size == 0:
        raise ValueError(f"|v| never reaches {target:.6g} after {t_start}")
    index = reached[0]
    if index == 0 or t[index - 1] < t_start:
        return t[index] - t_start

    level = math.copysign(target, v[index])
    before, after = v[index - 1], v[index]
    crossing = t[index - 1] + (level - before) / (after - before) * (t[index] - t[index - 1])
    return crossing - t_start


# STRESS

def worst_pair_voltage(data, pairs, t0, t1):
    """Largest |v(a) - v(b)| over [t0, t1] among (label, a, b) pairs.

    The scale is the first column of data, as read_wrdata returns it.
    Returns (label, value).
    """
    if not pairs:
        raise ValueError("no pairs given")
    scale = next(iter(data))
    t = np.asarray(data[scale], dtype=float)
    inside = (t >= t0) & (t <= t1)
    if not np.any(inside):
        raise ValueError(f"no samples in [{t0}, {t1}]")

    worst_label, worst_value = None, -1.0
    for label, node_a, node_b in pairs:
        for node in (node_a, node_b):
            if node not in data:
                raise KeyError(f"column {node!r} not in data")
        difference = np.asarray(data[node_a], dtype=float) - np.asarray(data[node_b], dtype=float)
        value = float(np.max(np.abs(difference[inside])))
        if value > worst_value:
            worst_label, worst_value = label, value
    return worst_label, worst_value


# LINEARITY

def line_fit(x, y):
    """Least-squares line through (x, y) and its worst deviation.

    nonlinearity_pct is the largest |y - fit| as a percentage of the fitted
    line's span over the x range.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("x and y must be 1-D arrays of equal length")
    if x.size < 2 or np.ptp(x) == 0:
        raise ValueError("at least 2 distinct x values needed")

    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * np.ptp(x)
    if span <= 1e-12 * np.max(np.abs(y)):
        raise ValueError("fitted line is flat, nonlinearity undefined")
    deviation = np.max(np.abs(y - (slope * x + intercept)))
    return LineFit(float(slope), float(intercept), float(100 * deviation / span))
