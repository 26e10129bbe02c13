"""Measurement function tests."""

import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from albpixelfront import measure
from albpixelfront.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
K_B = 1.380649e-23
T_ROOM = 300.15
Q_E = 1.602176634e-19


def pulse(t, t_rise, t_fall, edge=1e-9, high=VDD):
    """Trapezoid: up from t_rise, down from t_fall."""
    up = np.clip((t - t_rise) / edge, 0, 1)
    down = np.clip((t - t_fall) / edge, 0, 1)
    return high * (up - down)


T = np.linspace(0, 1e-6, 2001)


# wrdata files

def test_read_table_real_wrdata():
    table = measure.read_table(CASES / "wrdata_good.txt", 4)
    assert table.shape == (71, 4)
    assert table[-1, 0] == pytest.approx(10e-9)
    assert np.array_equal(table[:, 0], table[:, 2])
    assert table[:, 1].max() == pytest.approx(1.2)


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "non-numeric"),
    ("wrdata_truncated.txt", "columns"),
    ("wrdata_empty.txt", "no data"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_two_columns.txt", "columns"),
    ("wrdata_missing.txt", "cannot read"),
])
def test_read_table_bad_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(CASES / name, 4)


@pytest.mark.parametrize("name, line, message", [
    ("wrdata_garbled.txt", 2, "non-numeric"),
    ("wrdata_truncated.txt", 2, "3 columns, expected 4"),
    ("wrdata_nan.txt", 2, "NaN"),
    ("wrdata_two_columns.txt", 1, "2 columns, expected 4"),
])
def test_read_table_names_file_and_line(name, line, message):
    with pytest.raises(MeasureError, match=message) as caught:
        measure.read_table(CASES / name, 4)
    assert f"{CASES / name}:{line}:" in str(caught.value)


def test_read_table_binary_file_fails(tmp_path):
    path = tmp_path / "wrdata_binary.txt"
    path.write_bytes(b"\x00\xff\xfe garbage \x80")
    with pytest.raises(MeasureError, match="cannot read") as caught:
        measure.read_table(path, 4)
    assert str(path) in str(caught.value)


def test_read_waveform_two_vectors():
    time, (out, csa) = measure.read_waveform(CASES / "wrdata_good.txt", 2)
    table = measure.read_table(CASES / "wrdata_good.txt", 4)
    assert np.array_equal(time, table[:, 0])
    assert np.array_equal(out, table[:, 1]) and np.array_equal(csa, table[:, 3])


def test_read_spectrum_ngspice_file():
    # written by ngspice from spectrum_rc.sp: 4kTR white into a 15.9 MHz pole
    freq, density = measure.read_spectrum(CASES / "spectrum_rc.txt")
    assert freq.size == 81 and freq[0] == 1e3 and freq[-1] == pytest.approx(1e11)
    corner = 1 / (2 * math.pi * 10e3 * 1e-12)
    white = math.sqrt(4 * K_B * T_ROOM * 10e3)
    assert np.allclose(density, white / np.sqrt(1 + (freq / corner) ** 2), rtol=1e-6, atol=0)


@pytest.mark.parametrize("reader, name, line, message", [
    ("spectrum", "spectrum_frequency_falls.txt", 4, "frequency does not rise"),
    ("spectrum", "spectrum_negative_density.txt", 4, "not positive"),
    ("spectrum", "spectrum_zero_density.txt", 2, "not positive"),
    ("spectrum", "spectrum_header.txt", 1, "non-numeric"),
    ("spectrum", "wrdata_good.txt", 1, "4 columns, expected 2"),
    ("waveform", "waveform_time_back.txt", 4, "time runs back"),
    ("waveform", "waveform_times_differ.txt", 3, "time of vector 2 differs"),
    ("waveform", "wrdata_garbled.txt", 2, "non-numeric"),
])
def test_readers_name_file_and_line(reader, name, line, message):
    read = {"spectrum": measure.read_spectrum,
            "waveform": lambda path: measure.read_waveform(path, 2)}[reader]
    with pytest.raises(MeasureError, match=message) as caught:
        read(CASES / name)
    assert f"{CASES / name}:{line}:" in str(caught.value)


@pytest.mark.parametrize("name, message", [
    ("spectrum_missing.txt", "cannot read"),
    ("wrdata_empty.txt", "no data"),
])
def test_readers_missing_or_empty_file(name, message):
    for read in (measure.read_spectrum, measure.read_waveform):
        with pytest.raises(MeasureError, match=message) as caught:
            read(CASES / name)
        assert str(CASES / name) in str(caught.value)


# firing decision

def test_fired_then_quiet_record():
    high = pulse(T, 300e-9, 320e-9)
    low = 0.05 * np.ones_like(T)
    assert measure.fired(T, high, VDD, 0, 1e-6)
    assert not measure.fired(T, low, VDD, 0, 1e-6)


def test_fired_uses_the_maximum():
    # high from the start: no crossing at all, yet it fired
    assert measure.fired(T, np.full_like(T, 1.1), VDD, 0, 1e-6)
    # just below half supply is not a firing
    assert not measure.fired(T, pulse(T, 300e-9, 320e-9, high=0.59), VDD, 0, 1e-6)
    # a firing outside the window does not count
    assert not measure.fired(T, pulse(T, 100e-9, 120e-9), VDD, 500e-9, 1e-6)


def test_fired_short_record_raises():
    short = T[T <= 0.6e-6]
    with pytest.raises(MeasureError, match="before"):
        measure.fired(short, np.zeros_like(short), VDD, 0, 1e-6)


def test_fired_empty_window_raises():
    with pytest.raises(MeasureError, match="no samples"):
        measure.fired(T, np.zeros_like(T), VDD, 500.1e-9, 500.2e-9)


# edges and pulses

def test_crossing_edges():
    v = pulse(T, 200e-9, 500e-9, edge=100e-9)
    assert measure.crossing(T, v, 0.3, True) == pytest.approx(225e-9, rel=1e-6)
    assert measure.crossing(T, v, 0.3, False) == pytest.approx(575e-9, rel=1e-6)
    assert measure.crossing(T, v, 0.9, True, after=100e-9) == pytest.approx(275e-9, rel=1e-6)


def test_crossing_after_skips_first_pulse():
    v = pulse(T, 100e-9, 200e-9) + pulse(T, 600e-9, 700e-9)
    assert measure.crossing(T, v, 0.6, True, after=300e-9) == pytest.approx(600.5e-9, rel=1e-6)


def test_crossing_missing_raises():
    v = pulse(T, 100e-9, 200e-9)
    with pytest.raises(MeasureError, match="rising"):
        measure.crossing(T, v, 0.6, True, after=300e-9)
    with pytest.raises(MeasureError):
        measure.crossing(T, v, 2.0, True)


def test_time_over_threshold():
    v = pulse(T, 200e-9, 500e-9, edge=100e-9)
    # 225 ns up, 575 ns down at 0.3 V
    assert measure.time_over_threshold(T, v, 0.3) == pytest.approx(350e-9, rel=1e-6)
    assert measure.time_over_threshold(T, v, 0.9) == pytest.approx(250e-9, rel=1e-6)


def test_time_over_threshold_unfinished_raises():
    v = pulse(T, 200e-9, 2e-6)
    with pytest.raises(MeasureError, match="never falls"):
        measure.time_over_threshold(T, v, 0.6)
    with pytest.raises(MeasureError, match="rising"):
        measure.time_over_threshold(T, np.zeros_like(T), 0.6)


def test_time_over_threshold_ideal_rectangle():
    # vertical edges at 100 ns and 400 ns, as a PWL with repeated times
    time = np.array([0, 100e-9, 100e-9, 400e-9, 400e-9, 1e-6])
    v = np.array([0, 0, 1.0, 1.0, 0, 0])
    for level in (0.05, 0.5, 0.95):
        assert measure.time_over_threshold(time, v, level) == pytest.approx(300e-9, rel=1e-12)


def test_time_over_threshold_sampled_rectangle():
    # high on samples 200..799 of a 1 ns grid: at half height the edges
    # sit half a step before the first high and the first low sample
    time = np.arange(1001) * 1e-9
    v = np.where((time >= 200e-9) & (time < 800e-9), VDD, 0.0)
    assert measure.time_over_threshold(time, v, VDD / 2) == pytest.approx(600e-9, rel=1e-12)
    assert measure.crossing(time, v, VDD / 2, True) == pytest.approx(199.5e-9, rel=1e-12)


def test_time_over_threshold_pulse_that_touches_level():
    # the first pulse only reaches the level: zero width, not a span to the next
    time = np.arange(8.0)
    v = np.array([0, 1, 0, 0, 0, 2, 2, 0.0])
    assert measure.time_over_threshold(time, v, 1.0) == 0.0
    assert measure.time_over_threshold(time, v, 1.0, after=2.0) == pytest.approx(2.0)


TAU = 50e-9
T_SHAPER = np.linspace(0, 20 * TAU, 20001)


def cr_rc(t, tau=TAU):
    """CR-RC pulse normalised to peak 1 at t = tau."""
    x = np.clip(t / tau, 0, None)
    return x * np.exp(1 - x)


def cr_rc_edges(level):
    """Times where the CR-RC pulse crosses level, by bisection on its formula."""
    def solve(low, high, rising):
        for _ in range(200):
            mid = (low + high) / 2
            if (mid * math.exp(1 - mid) < level) == rising:
                low = mid
            else:
                high = mid
        return (low + high) / 2 * TAU
    return solve(0.0, 1.0, True), solve(1.0, 60.0, False)


@pytest.mark.parametrize("level", [0.1, 0.5, 0.9])
def test_cr_rc_edges_and_width(level):
    rise, fall = cr_rc_edges(level)
    v = cr_rc(T_SHAPER)
    assert measure.crossing(T_SHAPER, v, level, True) == pytest.approx(rise, rel=1e-5)
    assert measure.crossing(T_SHAPER, v, level, False) == pytest.approx(fall, rel=1e-5)
    assert measure.time_over_threshold(T_SHAPER, v, level) == pytest.approx(fall - rise, rel=1e-5)


def test_cr_rc_width_known_values():
    # x exp(1 - x) = 1/2 at x = 0.23196 and 2.67835: width 2.44639 tau
    assert measure.time_over_threshold(T_SHAPER, cr_rc(T_SHAPER), 0.5) == \
        pytest.approx(2.44639 * TAU, rel=1e-5)


def test_cr_rc_shifted_and_scaled():
    rise, fall = cr_rc_edges(0.4)
    shift = 37.3e-9          # off the 0.05 ns grid
    v = cr_rc(T_SHAPER - shift)
    assert measure.crossing(T_SHAPER, v, 0.4, True) == pytest.approx(rise + shift, rel=1e-5)
    assert measure.time_over_threshold(T_SHAPER, v, 0.4) == pytest.approx(fall - rise, rel=1e-5)
    # 2.5 times taller at a 2.5 times higher level: the same width
    assert measure.time_over_threshold(T_SHAPER, 2.5 * v, 1.0) == pytest.approx(fall - rise, rel=1e-5)
    # the same level on a 2.5 times taller pulse is the width at 0.16
    low_rise, low_fall = cr_rc_edges(0.16)
    assert measure.time_over_threshold(T_SHAPER, 2.5 * v, 0.4) == \
        pytest.approx(low_fall - low_rise, rel=1e-5)


def test_cr_rc_negated_fails_or_gives_the_leading_edge():
    rise, _ = cr_rc_edges(0.5)
    v = -cr_rc(T_SHAPER)
    with pytest.raises(MeasureError, match="rising"):
        measure.time_over_threshold(T_SHAPER, v, 0.5)
    # below -0.5 is the pulse: its rise out of it is the trailing edge, never closed
    with pytest.raises(MeasureError, match="never falls"):
        measure.time_over_threshold(T_SHAPER, v, -0.5)
    assert measure.crossing(T_SHAPER, v, -0.5, False) == pytest.approx(rise, rel=1e-5)


def test_peak_step():
    v = 0.6 + np.where(T > 99.9e-9, 0.02 * np.exp(-(T - 100e-9) / 200e-9), 0.0)
    step = measure.peak_step(T, v, (0, 90e-9), (95e-9, 1e-6))
    assert step == pytest.approx(0.02, rel=1e-3)
    with pytest.raises(MeasureError, match="baseline"):
        measure.peak_step(T, v, (2e-6, 3e-6), (95e-9, 1e-6))


# integrals and noise

def test_integrate():
    x = np.linspace(0, 2, 11)
    assert measure.integrate(x, 3 * x + 1) == pytest.approx(8.0)
    x = np.linspace(0, 1, 10001)
    assert measure.integrate(x, x**2) == pytest.approx(1 / 3, rel=1e-6)


def test_enc_white():
    freq = np.linspace(0, 1e6, 1001)
    density = np.full_like(freq, 1e-6)
    # 1 uV/rtHz over 1 MHz: 1 mV rms; at 20 uV/e: 50 e
    assert measure.enc_electrons(freq, density, 20e-6) == pytest.approx(50.0, rel=1e-9)
    assert measure.enc_from_total(1e-3, 20e-6) == pytest.approx(50.0)


def test_enc_flicker():
    freq = np.logspace(3, 7, 4001)
    density = np.sqrt(1e-10 / freq)
    total = np.sqrt(1e-10 * np.log(1e4))
    assert measure.enc_electrons(freq, density, 10e-6) == pytest.approx(total / 10e-6, rel=1e-4)


def test_enc_bad_gain_or_frequency_raises():
    freq = np.linspace(1, 1e6, 11)
    with pytest.raises(MeasureError, match="positive"):
        measure.enc_electrons(freq, np.ones_like(freq), -20e-6)
    with pytest.raises(MeasureError, match="rise"):
        measure.enc_electrons(freq[::-1], np.ones_like(freq), 20e-6)


def test_enc_one_pole_rc():
    # S/(1 + (f/fc)^2) over 0..inf is S pi fc / 2
    power, corner, gain = 4e-16, 2e6, 5e-6
    freq = np.concatenate([[0.0], corner * np.logspace(-6, 6, 2401)])
    density = np.sqrt(power / (1 + (freq / corner) ** 2))
    want = math.sqrt(power * math.pi * corner / 2) / gain      # 354.5 e
    assert measure.enc_electrons(freq, density, gain) == pytest.approx(want, rel=1e-4)
    # twice the power is sqrt(2) times the ENC; twice the gain halves it
    assert measure.enc_electrons(freq, math.sqrt(2) * density, gain) == pytest.approx(math.sqrt(2) * want, rel=1e-4)
    assert measure.enc_electrons(freq, density, 2 * gain) == pytest.approx(want / 2, rel=1e-4)


def test_enc_cr_rc_shaper():
    # white e0 through CR-RC (tau): |H|^2 = (w tau)^2 / (1 + (w tau)^2)^2,
    # noise bandwidth 1/(8 tau). A charge Q on 10 fF steps Q/Cf, and the
    # shaper's step response peaks at 1/e of it.
    e0, tau, feedback = 20e-9, 50e-9, 10e-15
    freq = np.concatenate([[0.0], np.logspace(-5, 5, 4001) / (2 * math.pi * tau)])
    x = 2 * math.pi * freq * tau
    density = e0 * x / (1 + x**2)
    gain = Q_E / feedback / math.e                               # 5.89 uV/e
    want = math.sqrt(e0**2 / (8 * tau)) / gain                  # 5.37 e
    assert measure.enc_electrons(freq, density, gain) == pytest.approx(want, rel=1e-4)


def test_enc_from_ngspice_spectrum_is_kt_over_c():
    freq, density = measure.read_spectrum(CASES / "spectrum_rc.txt")
    gain = 1e-6
    corner = 1 / (2 * math.pi * 10e3 * 1e-12)
    # the file's own grid, integrated from the formula: the reader and integral exact
    analytic = 4 * K_B * T_ROOM * 10e3 / (1 + (freq / corner) ** 2)
    grid = math.sqrt(np.sum((analytic[1:] + analytic[:-1]) * np.diff(freq)) / 2) / gain
    assert measure.enc_electrons(freq, density, gain) == pytest.approx(grid, rel=1e-6)
    # and kT/C (64.4 e at 1 uV/e) within the 0.4 % of 10 points a decade
    assert measure.enc_electrons(freq, density, gain) == \
        pytest.approx(math.sqrt(K_B * T_ROOM / 1e-12) / gain, rel=1e-2)


def test_enc_refuses_nonsense():
    freq = np.linspace(0, 1e6, 11)
    with pytest.raises(MeasureError, match="negative"):
        measure.enc_electrons(freq, -np.ones_like(freq), 20e-6)
    with pytest.raises(MeasureError, match="negative frequency"):
        measure.enc_electrons(freq - 1.0, np.ones_like(freq), 20e-6)
    with pytest.raises(MeasureError, match="gain"):
        measure.enc_from_total(1e-3, math.inf)
    with pytest.raises(MeasureError, match="rms noise"):
        measure.enc_from_total(math.nan, 20e-6)
    with pytest.raises(MeasureError, match="rms noise"):
        measure.enc_from_total(-1e-3, 20e-6)


# trip points, DNL and code choice

SWEEP = np.linspace(0.3, 0.9, 601)


def logistic(x, centre, rising=True):
    s = 1 if rising else -1
    return VDD / (1 + np.exp(-s * (x - centre) / 2e-3))


def test_trip_point_both_directions():
    assert measure.trip_point(SWEEP, logistic(SWEEP, 0.6123), VDD) == pytest.approx(0.6123, abs=1e-5)
    falling = logistic(SWEEP, 0.4567, rising=False)
    assert measure.trip_point(SWEEP, falling, VDD) == pytest.approx(0.4567, abs=1e-5)
    # a downward sweep gives the same point
    assert measure.trip_point(SWEEP[::-1], falling[::-1], VDD, True) == pytest.approx(0.4567, abs=1e-5)
    with pytest.raises(MeasureError, match="other direction"):
        measure.trip_point(SWEEP, falling, VDD, True)


def test_trip_point_none_or_many_raises():
    with pytest.raises(MeasureError, match="never"):
        measure.trip_point(SWEEP, np.zeros_like(SWEEP), VDD)
    twice = logistic(SWEEP, 0.5) * logistic(SWEEP, 0.7, rising=False) / VDD
    with pytest.raises(MeasureError, match="2 times"):
        measure.trip_point(SWEEP, twice, VDD)


def staircase():
    # 1 mV steps, the 7-8 step 1.4 mV: span 15.4 mV, LSB 15.4/15 mV
    steps = np.ones(15)
    steps[7] = 1.4
    return 0.5 + 1e-3 * np.concatenate([[0], np.cumsum(steps)])


def test_dnl_known_staircase_up_and_down():
    lsb = 15.4 / 15
    expected = np.full(15, 1 / lsb - 1)
    expected[7] = 1.4 / lsb - 1
    for trips, want in ((staircase(), expected), (staircase()[::-1], expected[::-1])):
        values, worst_dnl, monotonic = measure.dnl(trips)
        assert np.allclose(values, want, atol=1e-9)
        assert worst_dnl == pytest.approx(1.4 / lsb - 1)
        assert monotonic


def test_dnl_non_monotonic():
    trips = staircase()
    trips[5] = trips[3]          # code 5 falls back below code 4
    values, worst_dnl, monotonic = measure.dnl(trips)
    lsb = 15.4e-3 / 15
    assert not monotonic
    assert values[4] == pytest.approx(-1e-3 / lsb - 1)
    assert worst_dnl == pytest.approx(1e-3 / lsb + 1)


def test_pick_code():
    thresholds = [1595, 1539, 1483, 1201, 1123, 1066, 1010, 954]
    assert measure.pick_code(thresholds, 1000) == 6
    assert measure.pick_code(thresholds[::-1], 1000) == 1
    assert measure.pick_code([900.0, 1100.0], 1000) == 0
    assert measure.pick_code([1100.0, 900.0], 1000) == 0


def test_pick_code_unequal_steps_both_orders():
    # uneven steps: the nearest, not the one in the middle of the span
    thresholds = np.array([1210.0, 1100.0, 1004.0, 998.0, 700.0])
    assert measure.pick_code(thresholds, 1000.0) == 3
    assert measure.pick_code(thresholds[::-1], 1000.0) == 1
    assert measure.pick_code(thresholds, 1002.0) == 2
    assert measure.pick_code(thresholds[::-1], 1002.0) == 2
    # a tie goes to the lower code in either order
    assert measure.pick_code([1200.0, 1050.0, 950.0, 800.0], 1000.0) == 1
    assert measure.pick_code([800.0, 950.0, 1050.0, 1200.0], 1000.0) == 1


def test_pick_code_refuses_nonsense():
    with pytest.raises(MeasureError, match="target"):
        measure.pick_code([900.0, 1100.0], math.nan)
    with pytest.raises(MeasureError, match="finite"):
        measure.pick_code([900.0, math.nan], 1000.0)
    with pytest.raises(MeasureError, match="finite"):
        measure.pick_code([], 1000.0)


# worst case

def test_worst_one_bound_both_orders():
    values = [1.25, 0.95, 1.1]
    for order in (values, values[::-1]):
        assert measure.worst(order, minimum=1.0) == 0.95
        assert measure.worst(order, maximum=1.2) == 1.25


def test_worst_two_bounds_both_orders():
    for order in ([1.2, 3.9], [3.9, 1.2]):
        assert measure.worst(order, minimum=1.0, maximum=4.0) == 3.9
    # equal margins: the same pick in either order
    for order in ([1.5, 3.5], [3.5, 1.5]):
        assert measure.worst(order, minimum=1.0, maximum=4.0) == 1.5
    with pytest.raises(ValueError):
        measure.worst([1.0])


def test_worst_unequal_inputs_every_order():
    values = [1.31, 0.97, 1.02, 1.18, 0.99]
    for order in itertools.permutations(values):
        assert measure.worst(order, minimum=1.0) == 0.97
        assert measure.worst(order, maximum=1.2) == 1.31
        # 0.97 is 0.02 below the floor, 1.31 0.01 above the ceiling
        assert measure.worst(order, minimum=0.99, maximum=1.3) == 0.97
        # 0.97 is 0.01 inside the floor, 1.31 0.01 above the ceiling
        assert measure.worst(order, minimum=0.96, maximum=1.3) == 1.31
        assert measure.worst(order, minimum=0.96, maximum=1.4) == 0.97


def test_worst_refuses_nonsense():
    with pytest.raises(MeasureError, match="bounds"):
        measure.worst([1.0, 2.0], minimum=math.nan)
    with pytest.raises(MeasureError, match="bounds"):
        measure.worst([1.0, 2.0], minimum=0.0, maximum=math.inf)
    with pytest.raises(MeasureError, match="finite"):
        measure.worst([1.0, math.nan], minimum=0.0)


# bisection

def test_bisect_threshold():
    calls = []

    def fires(q):
        calls.append(q)
        return q > 1234.5

    result = measure.bisect_threshold(fires, 0.0, 2500.0, 12)
    assert abs(result - 1234.5) < 2500 / 4096
    assert len(calls) == 14


def test_bisect_without_bracket_raises():
    with pytest.raises(MeasureError, match="upper"):
        measure.bisect_threshold(lambda q: q > 3000, 0.0, 2500.0, 12)
    with pytest.raises(MeasureError, match="lower"):
        measure.bisect_threshold(lambda q: True, 0.0, 2500.0, 12)


def test_bisect_bracket_falling_predicate():
    # VTHR search: quiet above 0.6123 V, fires below
    low, high = measure.bisect_bracket(lambda v: v > 0.6123, 0.60, 0.62, 10)
    assert low < 0.6123 < high and high - low == pytest.approx(0.02 / 1024)
    with pytest.raises(MeasureError, match="upper"):
        measure.bisect_bracket(lambda v: v > 0.63, 0.60, 0.62, 10)
    with pytest.raises(MeasureError, match="lower"):
        measure.bisect_bracket(lambda v: v > 0.59, 0.60, 0.62, 10)


# charge scans

def normal_cdf(z):
    return np.array([0.5 * math.erfc(-v / math.sqrt(2)) for v in np.atleast_1d(z)])


SCAN = np.arange(800.0, 1201.0, 20.0)


def test_scan_exact_fractions():
    fractions = normal_cdf((SCAN - 1000.0) / 50.0)
    fit = measure.scan_threshold(SCAN, fractions)
    assert fit.threshold == pytest.approx(1000.0, rel=1e-9)
    assert fit.sigma == pytest.approx(50.0, rel=1e-9)
    # off-grid threshold, narrow and wide, points in any order
    wide = np.linspace(0.0, 3000.0, 31)
    for threshold, sigma in ((1234.5, 37.0), (1234.5, 310.0), (1111.1, 140.0)):
        fractions = normal_cdf((wide - threshold) / sigma)
        order = np.random.default_rng(7).permutation(wide.size)
        fit = measure.scan_threshold(wide[order], fractions[order])
        assert fit == pytest.approx((threshold, sigma), rel=1e-8)


def test_scan_binomial_counts():
    # 200 hits at each of 21 charges, threshold 1000 e, sigma 50 e. Fisher
    # standard errors are 1.7 e on the threshold and 1.5 e on sigma (a
    # 300-seed run agrees); the tolerance is 4 of them.
    trials = 200
    counts = np.random.default_rng(20240611).binomial(trials, normal_cdf((SCAN - 1000.0) / 50.0))
    threshold, sigma = measure.scan_threshold(SCAN, counts / trials, trials)
    assert abs(threshold - 1000.0) < 7.0
    assert abs(sigma - 50.0) < 6.0
    # trials per point in the same order as the charges
    per_point = np.full(SCAN.size, trials)
    assert measure.scan_threshold(SCAN[::-1], counts[::-1] / trials, per_point) == \
        pytest.approx((threshold, sigma), rel=1e-9)


def test_noiseless_scan_is_the_bisection_midpoint():
    def fires(charge):
        return charge > 1234.5

    low, high, steps = 0.0, 2500.0, 6
    grid = np.linspace(low, high, 2**steps + 1)
    fit = measure.scan_threshold(grid, [float(fires(q)) for q in grid])
    assert fit.threshold == measure.bisect_threshold(fires, low, high, steps)
    assert fit.sigma == 0.0
    # uneven steps: midpoint of the last 0 and the first 1
    assert measure.scan_threshold([0, 10, 40, 100, 110], [0, 0, 0, 1, 1]) == (70.0, 0.0)


def test_scan_one_partial_point():
    # the likelihood peaks as sigma goes to 0 with the threshold on that point
    assert measure.scan_threshold([0, 10, 40, 100, 110], [0, 0, 0.3, 1, 1]) == (40.0, 0.0)


def test_scan_chance_dip_is_accepted():
    # 0.52 then 0.47 of 100 hits is 0.7 sigma: chance, not a falling scan
    charges = [900, 950, 1000, 1050, 1100, 1150]
    fit = measure.scan_threshold(charges, [0.0, 0.15, 0.52, 0.47, 0.98, 1.0], 100)
    assert 1000 < fit.threshold < 1050 and fit.sigma > 0


@pytest.mark.parametrize("charges, fractions, trials, message", [
    ([1, 2], [0, 1], None, "three or more"),
    ([1, 2, 3], [0, 1.2, 1], None, r"\[0, 1\]"),
    ([1, 2, 3], [-0.1, 0.5, 1], None, r"\[0, 1\]"),
    ([1, 2, 3, 4], [0, 0.6, 0.4, 1], None, "falls from 0.6 at 2 to 0.4 at 3"),
    ([1, 2, 3, 4], [0, 1, 0, 1], 100, "falls from 1 at 2 to 0 at 3"),
    # a slow slide: each step small, the whole drop deep
    ([1, 2, 3, 4, 5, 6, 7, 8], [0, .9, .85, .8, .75, .7, .65, 1], 100, "falls from 0.9 at 2 to 0.65 at 7"),
    ([1, 2, 3, 4], [0.2, 0.5, 0.9, 1], None, "from 0.2 to 1 fired"),
    ([1, 2, 3, 4], [0, 0.5, 0.8, 0.9], None, "from 0 to 0.9 fired"),
    ([1, 2, 2, 4], [0, 0.5, 0.6, 1], None, "appears twice"),
    ([1, 2, 3, 4], [0, 0.5, 0.55, 1], 10, "not whole counts"),
    ([1, 2, 3, 4], [0, 0.5, 0.6, 1], [10, 10, 10], "3 entries for 4"),
    ([1, 2, 3, 4], [0, 0.5, 0.6, 1], 0, "whole numbers"),
    ([1, 2, math.nan, 4], [0, 0.5, 0.6, 1], None, "NaN"),
])
def test_scan_refuses_nonsense(charges, fractions, trials, message):
    with pytest.raises(MeasureError, match=message):
        measure.scan_threshold(charges, fractions, trials)


def test_scan_end_margin():
    charges, fractions = [1, 2, 3, 4], [0.08, 0.5, 0.9, 0.97]
    with pytest.raises(MeasureError, match="within 0.05 of 0"):
        measure.scan_threshold(charges, fractions)
    fit = measure.scan_threshold(charges, fractions, end_margin=0.1)
    assert 1 < fit.threshold < 3
    with pytest.raises(MeasureError, match="end margin"):
        measure.scan_threshold(charges, fractions, end_margin=0.5)


def likelihood_peak(fractions, weight, start=(1000.0, 50.0)):
    """Threshold and sigma at the peak of the binomial likelihood, by grid search."""
    def log_likelihood(threshold, sigma):
        p = normal_cdf((SCAN - threshold) / sigma).clip(1e-300, 1 - 1e-16)
        return np.sum(weight * (fractions * np.log(p) + (1 - fractions) * np.log1p(-p)))

    best, span = start, 20.0
    for _ in range(6):
        grid = [(t, s) for t in best[0] + np.linspace(-span, span, 21)
                for s in best[1] + np.linspace(-span, span, 21)]
        best = max(grid, key=lambda pair: log_likelihood(*pair))
        span /= 5
    return best


def test_scan_unequal_trials_is_the_likelihood_peak():
    # counts of 10 to 1000 hits: the fit must weigh each point by its trials
    trials = np.tile([10, 1000, 40], 7)
    counts = np.random.default_rng(99).binomial(trials, normal_cdf((SCAN - 1000.0) / 50.0))
    fit = measure.scan_threshold(SCAN, counts / trials, trials)
    assert fit == pytest.approx(likelihood_peak(counts / trials, trials), abs=0.01)
    # equal weights would land elsewhere, so the check has teeth
    plain = likelihood_peak(counts / trials, np.ones(SCAN.size))
    assert abs(plain[0] - fit.threshold) + abs(plain[1] - fit.sigma) > 0.5
