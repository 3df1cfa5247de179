# Waveform measurements

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    # check the header and every row
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line is not a header of vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsed line") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    # drop repeated time points that ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge="both"):
    """Times at which v crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) - level
    before, after = above[:-1], above[1:]
    if edge == "rise":
        hits = (before < 0) & (after >= 0)
    elif edge == "fall":
        hits = (before >= 0) & (after < 0)
    elif edge == "both":
        hits = ((before < 0) & (after >= 0)) | ((before >= 0) & (after < 0))
    else:
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    index = np.nonzero(hits)[0]
    share = before[index] / (before[index] - after[index])
    return t[index] + share * (t[index + 1] - t[index])


def first_crossing(t, v, level, edge, after=-math.inf):
    """First crossing later than after, or None."""
    times = crossings(t, v, level, edge)
    times = times[times > after]
    return float(times[0]) if times.size else None


def first_held_rise(t, v, level, hold, after=-math.inf):
    """First rise above level, later than after, after which v stays above level for hold, or None."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        end = later[0] if later.size else t[-1]
        if end - rise >= hold:
            return float(rise)
    return None


def half_cycle_peaks(t, v, start=-math.inf, stop=math.inf):
    """Largest |v| in each whole half cycle between zero crossings inside [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    zeros = crossings(t, v, 0.0)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    peaks = []
    for left, right in zip(zeros[:-1], zeros[1:]):
        inside = (t > left) & (t < right)
        if np.any(inside):
            peaks.append(float(np.max(np.abs(v[inside]))))
    return np.array(peaks)


def frequency(t, v, start, stop):
    """Frequency from the zero crossings of v inside [start, stop]."""
    zeros = crossings(t, v, 0.0)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    if zeros.size < 3:
        raise WaveformError("fewer than three zero crossings in the window")
    return (zeros.size - 1) / (2.0 * (zeros[-1] - zeros[0]))


def duty_cycle(t, v, level, periods):
    """High time over period at level, over the last whole periods of v."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < periods + 1:
        raise WaveformError(f"fewer than {periods} whole periods")
    first, last = rises[-periods - 1], rises[-1]
    inside = falls[(falls > first) & (falls < last)]
    if inside.size != periods:
        raise WaveformError("edges do not alternate")
    high = np.sum(inside - rises[-periods - 1:-1])
    return high / (last - first)


def mean_over_periods(t, x, period, stop, span):
    """Mean of x over the most whole periods that fit in [stop - span, stop]."""
    count = math.floor(span / period + 1e-9)
    if count < 1:
        raise WaveformError("the window holds no whole period")
    start = stop - count * period
    t = np.asarray(t, dtype=float)
    if start < t[0] or stop > t[-1]:
        raise WaveformError("the window lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, x)
    return float(np.trapezoid(values, times) / (stop - start))


def settle_time(t, v, period, vdd, tolerance=0.05, low=0.1, high=0.9):
    """First rising edge after which every period of a clock is within tolerance and swings low to high."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rises = crossings(t, v, vdd / 2, "rise")
    if rises.size < 2:
        return None

    # judge each period between rising edges
    good = []
    for left, right in zip(rises[:-1], rises[1:]):
        inside = (t >= left) & (t <= right)
        ok = abs((right - left) / period - 1) <= tolerance
        ok = ok and np.max(v[inside]) >= high * vdd and np.min(v[inside]) <= low * vdd
        good.append(ok)

    # a clock that stops has no rising edge in its last period
    stopped = t[-1] - rises[-1] > (1 + tolerance) * period
    if not good[-1] or stopped:
        return None
    bad = [index for index, ok in enumerate(good) if not ok]
    return float(rises[bad[-1] + 1]) if bad else float(rises[0])


def sample(t, v, times):
    """Values of v at the given times."""
    return np.interp(np.asarray(times, dtype=float), t, v)


def code_word(data, vdd, bits=6):
    """CODE as an integer at every time point, from the saved v(codeN) vectors."""
    word = np.zeros(len(data["time"]), dtype=int)
    for bit in range(bits):
        name = f"v(code{bit})"
        if name not in data:
            raise WaveformError(f"{name} was not saved")
        word += (np.asarray(data[name]) > vdd / 2).astype(int) << bit
    return word


def trials(t, code, full=63):
    """Each stretch of a code other than FULL that returns to FULL, as (start, end, code)."""
    found = []
    start = None
    for index in range(1, len(t)):
        if code[index - 1] == full and code[index] != full:
            start = index
        elif start is not None and code[index - 1] != full and code[index] == full:
            held = code[start:index]
            if np.any(held != held[0]):
                raise WaveformError(f"the code changes within the trial at {t[start]:.3e} s")
            found.append((t[start], t[index], int(held[0])))
            start = None
    return found


def gate_lag(t, gates, reference, found, window, age=0.0):
    """Largest |gate - reference| of the segments on in each trial, over the WINDOW that ends AGE before its end.

    GATES holds one waveform a code bit, and FOUND the trials as (start, end, code).
    Returns the lag with its sign, the trial's code and the bit.
    """
    if not found:
        raise WaveformError("no trial to judge")
    t = np.asarray(t, dtype=float)
    worst = None
    for start, end, code in found:
        if code >> len(gates):
            raise WaveformError(f"code {code} has a bit above the {len(gates)} gates")
        last = end - age
        first = last - window
        if first < start or first < t[0] or last > t[-1]:
            raise WaveformError(f"the window of the trial ending at {end:.3e} s lies outside it")
        inside = (t >= first) & (t <= last)
        for bit in range(len(gates)):
            if not code >> bit & 1:
                continue
            lag = np.asarray(gates[bit], dtype=float)[inside] - np.asarray(reference, dtype=float)[inside]
            index = int(np.argmax(np.abs(lag)))
            if worst is None or abs(lag[index]) > abs(worst[0]):
                worst = (float(lag[index]), code, bit)
    if worst is None:
        raise WaveformError("no trial turns a segment on")
    return worst
