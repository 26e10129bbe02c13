"""Channel model: time over threshold, threshold and noise."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

Q_E = 1.602176634e-19
PARAMETERS = Path(__file__).resolve().parent / "model_parameters.json"
LEAK_FIT = (0.0, 10e-9)          # leakages of the block runs
STEP = 0.05e-9                   # integration step
LONGEST = 20e-6                  # a pulse that has not ended by then is an error
LINEAR_E = (3000.0, 20000.0)     # span of the linearity figure
LINEAR_POINTS = 18


class ModelError(ValueError):
    """Parameters missing or out of their range, or a pulse the model cannot follow."""


@dataclass
class Parameters:
    """Fitted at one corner from the block runs of the model bench."""

    corner: str
    vdd: float                  # V
    gain: float                 # V per electron, before any charge returns
    rise: float                 # s, first-order rise of the amplifier
    baseline: list              # V, amplifier output at rest, at each LEAK_FIT
    return_current: list        # A, pair turned over, at each LEAK_FIT
    linear_range: list          # V, a: Ir/a is the return's slope at rest, at each LEAK_FIT
    pair_ratio: float           # Ma's current over Mb's at rest, k; 1 for a balanced pair
    return_lag: float           # s, first-order lag of the return behind V
    compensation_corner: float  # Hz, high-pass of the leakage compensation
    offset: float               # V, discriminator trip over VTHR at code 8
    trim_step: float            # V per code of the trip
    fire_slope: list            # V/s, input slopes of the fire delays
    fire_delay: list            # s
    release_slope: list         # V/s, input slopes of the release delays
    release_delay: list         # s
    vthr: float                 # V, the VTHR of the model bench's check
    parallel_density: float     # A^2/Hz at 10 nA, shot noise of the leakage included
    series_white: float         # V^2/Hz, with input_capacitance
    series_flicker: float       # V^2, over f, with input_capacitance
    input_capacitance: float    # F, nominal: sensor, injection, feedback and gate

    @classmethod
    def from_dict(cls, data):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        return cls(**{name: data[name] for name in names})

    def at_leak(self, name, leak):
        """A leakage-dependent parameter, linear between the two block runs."""
        if not 0 <= leak <= 20e-9:
            raise ModelError(f"leakage {leak:g} A is outside 0 to 20 nA")
        low, high = getattr(self, name)
        return low + (high - low) * (leak - LEAK_FIT[0]) / (LEAK_FIT[1] - LEAK_FIT[0])


def load(corner="tt", path=PARAMETERS):
    """Parameters of one corner from the file that the model bench wrote."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as err:
        raise ModelError(f"{path}: cannot read: {err.strerror}") from err
    except json.JSONDecodeError as err:
        raise ModelError(f"{path}: not JSON: {err}") from err
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict):
        raise ModelError(f"{path}: no corners")
    if corner not in corners:
        raise ModelError(f"{path}: no corner {corner!r}; it has {', '.join(sorted(corners))}")
    return Parameters.from_dict(corners[corner])


def delay(slopes, delays, slope):
    """Discriminator delay at an input slope, linear in log slope, held at the ends."""
    return float(np.interp(math.log(abs(slope)), np.log(slopes), delays))


def return_shape(v, width, ratio):
    """Share of the full return at V over the balance, for a pair whose Ma
    carries ratio times Mb's current at rest:

        y = 1 - (k + 1) / (k + exp(V (k + 1) / a))

    Its slope at rest is 1/a, it tends to 1 above the linear range and to
    -1/k below; a balanced pair (k = 1) gives tanh(V/a).
    """
    x = v * (ratio + 1) / width
    if x > 50:
        return 1.0
    return 1.0 - (ratio + 1) / (ratio + math.exp(x))


def width_from_steps(small_step, large_step, small, large, ratio):
    """a and the full return Ir from the returns at a small and a large step.

    The large step need not turn the pair over whole: y(large) falls short
    of 1 for a wide linear range, so a solves y(small)/y(large) =
    small/large by bisection, and Ir = large/y(large).
    """
    share = small / large
    if not small_step / large_step < share < 1:
        raise ModelError(f"a return share of {share:.3f} at the small step has no linear range")
    low, high = 1e-5, 10.0
    for _ in range(200):
        width = math.sqrt(low * high)
        if return_shape(small_step, width, ratio) / return_shape(large_step, width, ratio) > share:
            low = width
        else:
            high = width
    return width, large / return_shape(large_step, width, ratio)


def pulse(p, electrons, leak, stop_level=None, to_peak=False):
    """Amplifier output over baseline after a hit of electrons at t = 0.

    The amplifier integrates the charge with gain G and a first-order rise
    tau; the Krummenacher pair returns Ir y(V), a constant current above its
    linear range a and an exponential return inside it (return_shape),
    after a lag tau_k of its followers and pair:

        tau dV/dt    = G (Q - Qr) - V
        tau_k dy/dt  = y(V) - y
        dQr/dt       = Ir/q y

    Integrated by RK4 until V falls back under stop_level (or to a tenth of
    a for the whole pulse), or to its peak. Returns time and V.
    """
    gain, tau, lag = p.gain, p.rise, p.return_lag
    current = p.at_leak("return_current", leak) / Q_E
    width = p.at_leak("linear_range", leak)
    ratio = p.pair_ratio
    if min(gain, tau, lag, current, width, ratio) <= 0:
        raise ModelError("gain, rise, lag, return current, linear range and pair ratio must be positive")
    end = 0.1 * width if stop_level is None else stop_level

    def slope(state):
        v, y, qr = state
        return np.array([(gain * (electrons - qr) - v) / tau,
                         (return_shape(v, width, ratio) - y) / lag,
                         current * y])

    state, t = np.zeros(3), 0.0
    times, values, peaked = [0.0], [0.0], False
    while t < LONGEST:
        k1 = slope(state)
        k2 = slope(state + STEP / 2 * k1)
        k3 = slope(state + STEP / 2 * k2)
        k4 = slope(state + STEP * k3)
        state = state + STEP / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        v = state[0]
        t += STEP
        times.append(t)
        values.append(v)
        peaked = peaked or k1[0] < 0
        if peaked and (to_peak or v < end):
            return np.array(times), np.array(values)
    raise ModelError(f"a {electrons:.0f} e- pulse has not returned after {LONGEST * 1e6:g} us")


def level(p, leak, vthr=None, code=8):
    """Amplifier output over baseline at which the discriminator trips."""
    vthr = p.vthr if vthr is None else vthr
    return vthr + p.offset + (code - 8) * p.trim_step - p.at_leak("baseline", leak)


def _edges(p, electrons, leak, vthr, code):
    """Times and slopes of the amplifier's two crossings of the trip level,
    or None if the hit does not reach it."""
    trip = level(p, leak, vthr, code)
    if trip <= 0:
        raise ModelError(f"the trip level sits {trip * 1e3:.1f} mV under the baseline")
    time, v = pulse(p, electrons, leak, stop_level=trip)
    above = np.nonzero(v >= trip)[0]
    if above.size == 0:
        return None
    first, last = above[0], above[-1]
    if last + 1 >= v.size:
        raise ModelError("the pulse ended above the trip level")
    rise_at = time[first - 1] + (trip - v[first - 1]) / (v[first] - v[first - 1]) * STEP
    fall_at = time[last] + (v[last] - trip) / (v[last] - v[last + 1]) * STEP
    return rise_at, fall_at, (v[first] - v[first - 1]) / STEP, (v[last] - v[last + 1]) / STEP


def time_over_threshold(p, electrons, leak, vthr=None, code=8):
    """OUT's pulse width: the amplifier's time over the trip level, less the
    fire delay and plus the release delay at the slopes of its two crossings.
    None if the hit does not reach the level."""
    edges = _edges(p, electrons, leak, vthr, code)
    if edges is None:
        return None
    rise_at, fall_at, rise_slope, fall_slope = edges
    fire = delay(p.fire_slope, p.fire_delay, rise_slope)
    release = delay(p.release_slope, p.release_delay, fall_slope)
    return fall_at + release - rise_at - fire


def fire_time(p, electrons, leak, vthr=None, code=8):
    """From the charge's arrival to OUT's rise: the amplifier's crossing of
    the trip level plus the fire delay at its slope. None if it does not fire."""
    edges = _edges(p, electrons, leak, vthr, code)
    if edges is None:
        return None
    return edges[0] + delay(p.fire_slope, p.fire_delay, edges[2])


def threshold(p, leak, vthr=None, code=8):
    """Smallest hit in electrons that reaches the trip level, by bisection on
    the modelled pulse's peak (the return during the rise included)."""
    trip = level(p, leak, vthr, code)
    if trip <= 0:
        raise ModelError(f"the trip level sits {trip * 1e3:.1f} mV under the baseline")

    def peak(electrons):
        return float(np.max(pulse(p, electrons, leak, to_peak=True)[1]))

    low, high = 0.0, 2 * trip / p.gain
    while peak(high) < trip:
        high *= 2
        if high > 1e6:
            raise ModelError("no hit below a million electrons reaches the trip level")
    for _ in range(30):
        middle = (low + high) / 2
        low, high = (low, middle) if peak(middle) >= trip else (middle, high)
    return (low + high) / 2


def response(p, leak, frequency):
    """|V/I| from a current at IN to the amplifier output, in V/A: the
    integrator with its rise pole, closed by the return's small-signal
    feedback Ir G/(q a) through its lag, and the slow high-pass of the
    leakage compensation at w_c:

        V/I = (G/q) / (s (1 + s tau) + (Ir G/(q a)) / (1 + s tau_k)) * s / (s + w_c)
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    corner = p.at_leak("return_current", leak) * p.gain / (Q_E * p.at_leak("linear_range", leak))
    compensation = s / (s + 2 * math.pi * p.compensation_corner)
    return np.abs((p.gain / Q_E) / (s * (1 + s * p.rise) + corner / (1 + s * p.return_lag)) * compensation)


def noise(p, leak, low=100.0, high=10e9, points=2000):
    """ENC in electrons rms: parallel, series white and 1/f densities at IN
    through the same response, over the modelled gain per electron."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    omega = 2 * math.pi * frequency
    parallel = max(p.parallel_density + 2 * Q_E * (leak - LEAK_FIT[1]), 0.0)
    series = p.series_white + p.series_flicker / frequency
    density = parallel + (omega * p.input_capacitance) ** 2 * series
    output = density * response(p, leak, frequency) ** 2
    total = math.sqrt(np.sum((output[1:] + output[:-1]) * np.diff(frequency)) / 2)
    gain = float(np.max(pulse(p, 1000.0, leak, to_peak=True)[1])) / 1000.0
    return total / gain


def nonlinearity(p, leak=10e-9, span=LINEAR_E, points=LINEAR_POINTS):
    """Largest |TOT - its least-squares line| from span[0] to span[1]
    electrons, in percent of the span of TOT there."""
    charges = np.linspace(span[0], span[1], points)
    widths = []
    for electrons in charges:
        width = time_over_threshold(p, electrons, leak)
        if width is None:
            raise ModelError(f"a {electrons:.0f} e- hit does not fire")
        widths.append(width)
    widths = np.array(widths)
    line = np.polyval(np.polyfit(charges, widths, 1), charges)
    return float(np.max(np.abs(widths - line)) / (widths.max() - widths.min()) * 100)


def _amount(text):
    from .trim import spice_number
    try:
        return spice_number(text)
    except ValueError as err:
        raise argparse.ArgumentTypeError(str(err)) from err


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m albpixelfront.model",
        description="Time over threshold, threshold and noise of the channel from its model.")
    parser.add_argument("--charge", type=_amount, required=True, help="hit in electrons")
    parser.add_argument("--leak", type=_amount, default=10e-9, help="sensor leakage in A (default 10n)")
    parser.add_argument("--corner", default="tt", help="corner of the parameters (default tt)")
    parser.add_argument("--code", type=int, default=8, help="trim code (default 8)")
    parser.add_argument("--vthr", type=_amount, help="VTHR in V (default: the model bench's)")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    args = parser.parse_args(argv)
    try:
        if not 0 <= args.code <= 15:
            raise ModelError(f"trim code {args.code} is outside 0 to 15")
        p = load(args.corner, args.parameters)
        width = time_over_threshold(p, args.charge, args.leak, args.vthr, args.code)
        thr = threshold(p, args.leak, args.vthr, args.code)
        enc = noise(p, args.leak)
    except ModelError as err:
        print(f"model: error: {err}", file=sys.stderr)
        return 1
    vthr = p.vthr if args.vthr is None else args.vthr
    print(f"corner {p.corner}, {args.charge:.0f} e-, leakage {args.leak * 1e9:g} nA, "
          f"code {args.code}, VTHR {vthr:.4f} V")
    print(f"time over threshold = {'no hit' if width is None else f'{width * 1e9:.1f} ns'}")
    print(f"threshold = {thr:.0f} e-")
    print(f"noise = {enc:.1f} e- rms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
