"""Measurement function tests."""

from pathlib import Path

import numpy as np
import pytest

from albpixelfront import measure
from albpixelfront.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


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
