"""Waveform measurements."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A record that cannot give the asked figure."""


def _pair(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"shapes differ: {x.shape} and {y.shape}")
    if x.size == 0:
        raise MeasureError("empty record")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("record holds NaN or inf")
    return x, y


def _window(time, lo, hi, what):
    mask = (time >= lo) & (time <= hi)
    if not np.any(mask):
        raise MeasureError(f"no samples in {what} window [{lo:g}, {hi:g}]")
    return mask


def read_table(path, columns):
    """Rows of an ngspice wrdata file (written without wr_vecnames)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read: {err.strerror}") from err
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as err:
            raise MeasureError(f"{path}:{number}: non-numeric field") from err
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or inf in data")
    return table


def fired(time, out, vdd, start, stop):
    """True if OUT rose above vdd/2 anywhere in [start, stop]."""
    time, out = _pair(time, out)
    # a run that ended early must not read as a quiet one
    if time[-1] < stop - 1e-9 * abs(stop):
        raise MeasureError(f"record ends at {time[-1]:g} s, before {stop:g} s")
    mask = _window(time, start, stop, "firing")
    return bool(np.max(out[mask]) > vdd / 2)


def _crossings(time, v, level, rising):
    a, b = v[:-1], v[1:]
    if rising:
        idx = np.nonzero((a < level) & (b >= level))[0]
    else:
        idx = np.nonzero((a > level) & (b <= level))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return time[idx] + frac * (time[idx + 1] - time[idx])


def crossing(time, v, level, rising, after=0.0):
    """First interpolated time v crosses level in the given direction."""
    time, v = _pair(time, v)
    times = _crossings(time, v, level, rising)
    times = times[times >= after]
    if times.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g}")
    return float(times[0])


def time_over_threshold(time, v, level, after=0.0):
    """Width of the first pulse above level."""
    time, v = _pair(time, v)
    t_rise = crossing(time, v, level, True, after)
    times = _crossings(time, v, level, False)
    times = times[times > t_rise]
    if times.size == 0:
        raise MeasureError(f"pulse at {t_rise:g} s never falls below {level:g}")
    return float(times[0] - t_rise)


def _mean(time, v):
    if time[-1] > time[0]:
        return integrate(time, v) / (time[-1] - time[0])
    return float(np.mean(v))


def peak_step(time, v, baseline_window, search_window):
    """Peak in the search window above the baseline mean."""
    time, v = _pair(time, v)
    base = _window(time, *baseline_window, "baseline")
    search = _window(time, *search_window, "search")
    return float(np.max(v[search]) - _mean(time[base], v[base]))


def integrate(x, y):
    """Trapezoid integral of y over x."""
    x, y = _pair(x, y)
    if x.size < 2:
        raise MeasureError("integral needs two points")
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def enc_electrons(freq, density_v_per_rthz, gain_v_per_e):
    """Output noise density integrated and referred to input electrons."""
    freq, density = _pair(freq, density_v_per_rthz)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    return enc_from_total(math.sqrt(integrate(freq, density**2)), gain_v_per_e)


def enc_from_total(total_v_rms, gain_v_per_e):
    """Total output rms noise referred to input electrons."""
    if not gain_v_per_e > 0:
        raise MeasureError(f"gain must be positive, got {gain_v_per_e:g}")
    return total_v_rms / gain_v_per_e


def trip_point(sweep, out, vdd, rising=None):
    """Sweep value where OUT crosses vdd/2; exactly one crossing."""
    sweep, out = _pair(sweep, out)
    level = vdd / 2
    above = out > level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    if idx.size == 0:
        raise MeasureError(f"OUT never crosses {level:g} V in the sweep")
    if idx.size > 1:
        where = ", ".join(f"{sweep[i]:g}" for i in idx[:5])
        raise MeasureError(f"OUT crosses {level:g} V {idx.size} times (at {where})")
    i = idx[0]
    if rising is not None and bool(above[i + 1]) != rising:
        raise MeasureError("OUT crosses in the other direction")
    frac = (level - out[i]) / (out[i + 1] - out[i])
    return float(sweep[i] + frac * (sweep[i + 1] - sweep[i]))


def dnl(trips):
    """DNL per code step, its worst magnitude and monotonicity."""
    trips = np.asarray(trips, dtype=float)
    if trips.ndim != 1 or trips.size < 3 or not np.all(np.isfinite(trips)):
        raise MeasureError("DNL needs three or more finite trip points")
    # signed LSB: the trip may move either way with code
    lsb = (trips[-1] - trips[0]) / (trips.size - 1)
    if lsb == 0:
        raise MeasureError("trim has no span")
    steps = np.diff(trips) / lsb
    values = steps - 1
    return values, float(np.max(np.abs(values))), bool(np.all(steps > 0))


def pick_code(thresholds, target):
    """Code whose threshold is nearest target, the lower code on a tie."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size == 0 or not np.all(np.isfinite(thresholds)):
        raise MeasureError("thresholds must be finite")
    return int(np.argmin(np.abs(thresholds - target)))


def worst(values, minimum=None, maximum=None):
    """Value with least margin to the bound(s)."""
    if minimum is None and maximum is None:
        raise ValueError("give minimum, maximum or both")
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("values must be finite")
    margin = np.full(values.shape, np.inf)
    if minimum is not None:
        margin = np.minimum(margin, values - minimum)
    if maximum is not None:
        margin = np.minimum(margin, maximum - values)
    # ties go to the lowest value, so input order never matters
    tied = values[margin == margin.min()]
    return float(tied.min())


def _halve(turns, low, high, steps):
    for _ in range(steps):
        mid = (low + high) / 2
        if turns(mid):
            high = mid
        else:
            low = mid
    return low, high


def bisect_bracket(turns, low, high, steps):
    """Last (low, high) of a bisection where turns() is False at low and True at high."""
    if not turns(high):
        raise MeasureError(f"does not turn at the upper bound {high:g}")
    if turns(low):
        raise MeasureError(f"turns already at the lower bound {low:g}")
    return _halve(turns, low, high, steps)


def bisect_threshold(fires, low, high, steps):
    """Charge where fires() turns True, bracketed by low and high."""
    if not fires(high):
        raise MeasureError(f"does not fire at the upper bound {high:g}")
    if fires(low):
        raise MeasureError(f"fires already at the lower bound {low:g}")
    low, high = _halve(fires, low, high, steps)
    return (low + high) / 2
