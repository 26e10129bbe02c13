"""Waveform, scan and spectrum measurements."""

import math
from pathlib import Path
from typing import NamedTuple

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


def _read_rows(path, columns):
    """Table of a wrdata file and the file line of each row."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read: {err.strerror or err}") from err
    except UnicodeDecodeError as err:
        raise MeasureError(f"{path}: cannot read: not text (byte {err.start})") from err
    rows, lines = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            row = [float(f) for f in fields]
        except ValueError as err:
            raise MeasureError(f"{path}:{number}: non-numeric field") from err
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: NaN or inf in data")
        rows.append(row)
        lines.append(number)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return path, np.array(rows), lines


def read_table(path, columns):
    """Rows of an ngspice wrdata file (written without wr_vecnames)."""
    return _read_rows(path, columns)[1]


def read_waveform(path, vectors=1):
    """Time and the vectors of a transient wrdata file, one row per vector.

    wrdata writes each vector as a (time, value) pair of columns; the time
    columns must agree and time must not run back (a second run appended).
    """
    if vectors < 1:
        raise MeasureError(f"{path}: asked for {vectors} vectors")
    path, table, lines = _read_rows(path, 2 * vectors)
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: one row, a waveform needs two")
    time = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        differ = np.nonzero(table[:, column] != time)[0]
        if differ.size:
            raise MeasureError(
                f"{path}:{lines[differ[0]]}: time of vector {column // 2 + 1} differs from the first")
    back = np.nonzero(np.diff(time) < 0)[0]
    if back.size:
        raise MeasureError(f"{path}:{lines[back[0] + 1]}: time runs back")
    return time, table[:, 1::2].T


def read_spectrum(path):
    """Frequency (Hz) and noise density (V/rtHz) of a wrdata noise file.

    The file is what `wrdata FILE onoise_spectrum` writes: frequency must
    rise from zero or above and the density must be positive.
    """
    path, table, lines = _read_rows(path, 2)
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: one row, a spectrum needs two")
    freq, density = table[:, 0], table[:, 1]
    if freq[0] < 0:
        raise MeasureError(f"{path}:{lines[0]}: negative frequency {freq[0]:g} Hz")
    falls = np.nonzero(np.diff(freq) <= 0)[0]
    if falls.size:
        raise MeasureError(f"{path}:{lines[falls[0] + 1]}: frequency does not rise")
    bad = np.nonzero(density <= 0)[0]
    if bad.size:
        raise MeasureError(
            f"{path}:{lines[bad[0]]}: density {density[bad[0]]:g} V/rtHz is not positive")
    return freq, density


def fired(time, out, vdd, start, stop):
    """True if OUT rose above vdd/2 anywhere in [start, stop]."""
    time, out = _pair(time, out)
    # a run that ended early must not read as a quiet one
    if time[-1] < stop - 1e-9 * abs(stop):
        raise MeasureError(f"record ends at {time[-1]:g} s, before {stop:g} s")
    mask = _window(time, start, stop, "firing")
    return bool(np.max(out[mask]) > vdd / 2)


def _crossings(time, v, level, rising):
    """Indices and interpolated times where v enters (rising) or leaves v >= level."""
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return idx, time[idx] + frac * (time[idx + 1] - time[idx])


def crossing(time, v, level, rising, after=0.0):
    """First interpolated time v crosses level in the given direction."""
    time, v = _pair(time, v)
    times = _crossings(time, v, level, rising)[1]
    times = times[times >= after]
    if times.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g}")
    return float(times[0])


def time_over_threshold(time, v, level, after=0.0):
    """Width of the first pulse above level."""
    time, v = _pair(time, v)
    rises, rise_times = _crossings(time, v, level, True)
    later = np.nonzero(rise_times >= after)[0]
    if later.size == 0:
        raise MeasureError(f"no rising crossing of {level:g} after {after:g}")
    first, t_rise = rises[later[0]], float(rise_times[later[0]])
    # take the fall that ends this pulse, even one that only touches level
    falls, fall_times = _crossings(time, v, level, False)
    fall_times = fall_times[falls > first]
    if fall_times.size == 0:
        raise MeasureError(f"pulse at {t_rise:g} s never falls below {level:g}")
    return float(fall_times[0] - t_rise)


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
    if freq[0] < 0:
        raise MeasureError(f"negative frequency {freq[0]:g} Hz")
    if np.any(density < 0):
        raise MeasureError("noise density must not be negative")
    return enc_from_total(math.sqrt(integrate(freq, density**2)), gain_v_per_e)


def enc_from_total(total_v_rms, gain_v_per_e):
    """Total output rms noise referred to input electrons."""
    if not (gain_v_per_e > 0 and math.isfinite(gain_v_per_e)):
        raise MeasureError(f"gain must be positive, got {gain_v_per_e:g}")
    if not (total_v_rms >= 0 and math.isfinite(total_v_rms)):
        raise MeasureError(f"rms noise must be finite and not negative, got {total_v_rms:g}")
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
    if not math.isfinite(target):
        raise MeasureError(f"target must be finite, got {target:g}")
    return int(np.argmin(np.abs(thresholds - target)))


def worst(values, minimum=None, maximum=None):
    """Value with least margin to the bound(s)."""
    if minimum is None and maximum is None:
        raise ValueError("give minimum, maximum or both")
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("values must be finite")
    if not all(math.isfinite(b) for b in (minimum, maximum) if b is not None):
        raise MeasureError("bounds must be finite")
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


class ScanFit(NamedTuple):
    """Threshold (50 % point) and noise (error-function sigma) of a charge scan."""

    threshold: float
    sigma: float


# a drop in fired fraction this many binomial sigmas deep is not chance
DROP_SIGMAS = 4.0
# asymptotic series of the normal tail below this z
TAIL_Z = -30.0
SQRT2 = math.sqrt(2.0)
LOG_SQRT_2PI = 0.5 * math.log(2 * math.pi)


def _normal_terms(z):
    """log Phi(z), phi/Phi (the inverse Mills ratio) and its slope term, deep tails included."""
    log_cdf, ratio, curve = (np.empty(z.shape) for _ in range(3))
    for i, x in enumerate(z):
        if x < TAIL_Z:
            # Phi(x) = phi(x)/(-x) * series
            inverse = 1 / (x * x)
            rest = inverse * (1 - inverse * (3 - inverse * (15 - 105 * inverse)))
            series = 1 - rest
            log_cdf[i] = -x * x / 2 - math.log(-x) - LOG_SQRT_2PI + math.log(series)
            ratio[i] = -x / series
            # form x + ratio without cancellation
            curve[i] = ratio[i] * (-x * rest / series)
        else:
            cdf = 0.5 * math.erfc(-x / SQRT2)
            log_cdf[i] = math.log(cdf) if x < 0 else math.log1p(-0.5 * math.erfc(x / SQRT2))
            ratio[i] = math.exp(-x * x / 2 - LOG_SQRT_2PI) / cdf
            curve[i] = ratio[i] * (x + ratio[i])
    return log_cdf, ratio, curve


def _probit_cost(theta, x, fraction, weight):
    """Negative binomial log-likelihood of fraction at Phi(a + b x), with its gradient and Hessian."""
    z = theta[0] + theta[1] * x
    log_up, ratio_up, curve_up = _normal_terms(z)
    log_down, ratio_down, curve_down = _normal_terms(-z)
    fired_part = np.where(fraction > 0, fraction * log_up, 0.0)
    quiet_part = np.where(fraction < 1, (1 - fraction) * log_down, 0.0)
    cost = -float(np.sum(weight * (fired_part + quiet_part)))
    slope = -weight * (fraction * ratio_up - (1 - fraction) * ratio_down)
    bend = weight * (fraction * curve_up + (1 - fraction) * curve_down)
    basis = np.stack([np.ones_like(x), x])
    return cost, basis @ slope, (basis * bend) @ basis.T


def _inverse_cdf(fraction):
    """z with Phi(z) = fraction, for fractions strictly inside (0, 1)."""
    lower = np.minimum(fraction, 1 - fraction)
    target = np.log(lower)
    z = -np.sqrt(-2 * target)
    # log Phi is concave and rising: Newton steps close in from the left
    for _ in range(60):
        log_cdf, ratio, _ = _normal_terms(z)
        z = z - (log_cdf - target) / ratio
    return np.where(fraction < 0.5, z, -z)


def _probit_start(x, fraction, weight):
    """(a, b) from a straight line through the probits of the partial points."""
    inside = (fraction > 0) & (fraction < 1)
    if np.count_nonzero(inside) >= 2:
        z = _inverse_cdf(fraction[inside])
        # weigh each probit by its binomial information, tails kept in sight
        inner = fraction[inside]
        log_info = np.log(weight[inside]) - z * z - np.log(inner) - np.log1p(-inner)
        root = np.maximum(np.exp((log_info - log_info.max()) / 2), 1e-3)
        basis = np.stack([np.ones(z.size), x[inside]], axis=1)
        a, b = np.linalg.lstsq(basis * root[:, None], z * root, rcond=None)[0]
        if b > 0 and math.isfinite(a) and math.isfinite(b):
            return a, b
    # otherwise start at the first half-fired point, a point spacing wide
    half = np.nonzero(fraction >= 0.5)[0][0]
    sigma = float(np.median(np.diff(x)))
    return -x[half] / sigma, 1 / sigma


def _probit_fit(x, fraction, weight):
    """Maximum-likelihood (a, b) by Newton steps with backtracking; the cost is convex."""
    theta = np.array(_probit_start(x, fraction, weight), dtype=float)
    total = float(np.sum(weight))
    cost, gradient, hessian = _probit_cost(theta, x, fraction, weight)
    for _ in range(200):
        # solve by least squares: a flat direction (points deep in the tails) takes no step
        step = -np.linalg.lstsq(hessian, gradient, rcond=None)[0]
        decrease = float(gradient @ step)
        # stop when a full step would gain nothing a double can hold
        if not decrease < -1e-18 * total:
            return theta
        length = 1.0
        while True:
            trial = theta + length * step
            trial_cost, trial_gradient, trial_hessian = _probit_cost(trial, x, fraction, weight)
            if trial_cost <= cost + 1e-4 * length * decrease:
                break
            length /= 2
            if length < 1e-12:
                return theta
        moved = np.max(np.abs(trial - theta))
        theta, cost, gradient, hessian = trial, trial_cost, trial_gradient, trial_hessian
        if moved < 1e-13 * (1 + np.max(np.abs(theta))):
            return theta
    raise MeasureError("scan fit did not converge in 200 steps")


def scan_threshold(charges, fired_fractions, trials=None, end_margin=0.05):
    """Threshold and noise from the fraction of hits that fire at each charge.

    Fits fired = Phi((charge - threshold) / sigma) by maximum likelihood,
    each point weighted by its trials (1 each when trials is None, for exact
    fractions). A scan of only 0s and 1s gives the midpoint of the last 0 and
    first 1, as a bisection would, and sigma 0: the noise is below the step.
    With one point between 0 and 1 the threshold is that point's charge and
    sigma 0 (the likelihood peaks as sigma goes to 0).

    Refuses fewer than 3 points, repeated charges, fractions outside [0, 1],
    fractions that are not counts of the trials, a fraction that falls with
    charge (beyond DROP_SIGMAS binomial sigmas with trials, at all without),
    and a scan whose lowest charge fires more than end_margin of its hits or
    whose highest charge fires less than 1 - end_margin.
    """
    if not 0 <= end_margin < 0.5:
        raise MeasureError(f"end margin must lie in [0, 0.5), got {end_margin:g}")
    charges, fractions = _pair(charges, fired_fractions)
    if charges.size < 3:
        raise MeasureError(f"a scan needs three or more points, got {charges.size}")
    if np.any((fractions < 0) | (fractions > 1)):
        raise MeasureError("fired fractions must lie in [0, 1]")
    order = np.argsort(charges, kind="stable")
    charges, fractions = charges[order], fractions[order]
    if np.any(np.diff(charges) == 0):
        raise MeasureError(f"charge {charges[1:][np.diff(charges) == 0][0]:g} appears twice in the scan")
    weight = _scan_weight(trials, fractions.size, order, fractions)
    _check_rising(charges, fractions, trials is not None, weight)
    if fractions[0] > end_margin or fractions[-1] < 1 - end_margin:
        raise MeasureError(
            f"scan runs from {fractions[0]:g} to {fractions[-1]:g} fired: it must reach "
            f"within {end_margin:g} of 0 at its lowest charge and of 1 at its highest")
    partial = np.nonzero((fractions > 0) & (fractions < 1))[0]
    last_quiet = np.nonzero(fractions == 0)[0]
    first_fired = np.nonzero(fractions == 1)[0]
    # split a noiseless scan, a clean step from 0s to 1s, at its middle
    if partial.size == 0 and last_quiet[-1] + 1 == first_fired[0]:
        return ScanFit(float(charges[last_quiet[-1]] + charges[first_fired[0]]) / 2, 0.0)
    if (partial.size == 1 and np.all(fractions[:partial[0]] == 0)
            and np.all(fractions[partial[0] + 1:] == 1)):
        return ScanFit(float(charges[partial[0]]), 0.0)
    # fit on charges centred and scaled to about [-1, 1]
    centre = (charges[0] + charges[-1]) / 2
    scale = (charges[-1] - charges[0]) / 2
    x = (charges - centre) / scale
    a, b = _probit_fit(x, fractions, weight)
    if not b > 0:
        raise MeasureError("scan fit gives a falling error function")
    threshold = centre - scale * a / b
    if not charges[0] <= threshold <= charges[-1]:
        raise MeasureError(f"scan fit puts the threshold at {threshold:g}, outside the scan")
    return ScanFit(float(threshold), float(scale / b))


def _scan_weight(trials, size, order, fractions):
    """Trials per point in charge order, checked against the fractions."""
    if trials is None:
        return np.ones(size)
    weight = np.asarray(trials, dtype=float)
    if weight.ndim == 0:
        weight = np.full(size, float(weight))
    elif weight.shape == (size,):
        weight = weight[order]
    else:
        raise MeasureError(f"trials has {weight.size} entries for {size} scan points")
    if not np.all(np.isfinite(weight)) or np.any(weight < 1) or np.any(weight != np.round(weight)):
        raise MeasureError("trials must be whole numbers of 1 or more")
    counts = fractions * weight
    if np.any(np.abs(counts - np.round(counts)) > 1e-6):
        raise MeasureError("fired fractions are not whole counts of the trials")
    return weight


def _check_rising(charges, fractions, counted, weight):
    """Refuse a fraction that falls as the charge grows."""
    # compare every pair, lower charge first, to catch a slow slide too
    drop = np.triu(fractions[:, None] - fractions[None, :], 1)
    if counted:
        pooled = (fractions[:, None] + fractions[None, :]) / 2
        spread = np.sqrt(pooled * (1 - pooled) * (1 / weight[:, None] + 1 / weight[None, :]))
        depth = np.divide(drop, spread, out=np.zeros_like(drop), where=drop > 0)
        limit = DROP_SIGMAS
    else:
        depth, limit = drop, 1e-12
    if np.max(depth) > limit:
        # name the deepest drop
        i, j = np.unravel_index(np.argmax(depth), depth.shape)
        raise MeasureError(
            f"fired fraction falls from {fractions[i]:g} at {charges[i]:g} to {fractions[j]:g} "
            f"at {charges[j]:g}" + ("" if counted else "; give trials for counted fractions"))
