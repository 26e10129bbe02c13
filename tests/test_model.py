# Model and model bench tests
import json
import math

import numpy as np
import pytest

from albpixelfront import model, model_bench

Q_E = model.Q_E


def parameters(**changes):
    values = {
        "corner": "tt", "vdd": 1.2, "gain": 22e-6, "rise": 8e-9,
        "baseline": [0.600, 0.602], "return_current": [9e-9, 9e-9],
        "linear_range": [0.065, 0.065], "pair_ratio": 1.0, "return_lag": 14e-9, "compensation_corner": 1e5,
        "offset": 0.003, "trim_step": 0.004,
        "fire_slope": [0.5e6, 2e6, 8e6, 30e6], "fire_delay": [17e-9, 12e-9, 8.6e-9, 6.9e-9],
        "release_slope": [0.1e6, 0.3e6, 1e6, 3e6], "release_delay": [26e-9, 19e-9, 13e-9, 10e-9],
        "vthr": 0.621, "parallel_density": 1.5e-26, "series_white": 2.8e-16,
        "series_flicker": 0.0, "input_capacitance": 100e-15,
    }
    values.update(changes)
    return model.Parameters.from_dict(values)


def test_fall_slope_is_gain_times_return_current():
    # a hit far above the linear range falls at G Ir / q
    p = parameters(rise=0.5e-9, return_lag=0.5e-9)
    time, v = model.pulse(p, 20000, 10e-9)
    expected = p.gain * 9e-9 / Q_E
    band = (v < 0.8 * v.max()) & (v > 0.4 * v.max()) & (time > time[np.argmax(v)])
    slope = -np.polyfit(time[band], v[band], 1)[0]
    assert slope == pytest.approx(expected, rel=0.01)


def test_peak_is_gain_times_charge_without_return():
    # a return a thousand times weaker leaves the peak at G Q
    p = parameters(return_current=[9e-12, 9e-12])
    peak = model.pulse(p, 5000, 10e-9, to_peak=True)[1].max()
    assert peak == pytest.approx(p.gain * 5000, rel=0.01)


def test_time_over_threshold_of_a_saturated_pulse():
    # no lag, no rise, no delays: (G Q - trip) / (G Ir / q) within the exponential tail
    flat = [1e-9, 1e-9, 1e-9, 1e-9]
    p = parameters(rise=0.05e-9, return_lag=0.05e-9, fire_delay=flat, release_delay=flat,
                   linear_range=[0.002, 0.002])
    trip = model.level(p, 10e-9)
    width = model.time_over_threshold(p, 10000, 10e-9)
    expected = (p.gain * 10000 - trip) / (p.gain * 9e-9 / Q_E)
    assert width == pytest.approx(expected, rel=0.02)


def test_delays_enter_with_their_signs():
    base = parameters()
    later_release = parameters(release_delay=[d + 5e-9 for d in base.release_delay])
    later_fire = parameters(fire_delay=[d + 5e-9 for d in base.fire_delay])
    width = model.time_over_threshold(base, 10000, 10e-9)
    assert model.time_over_threshold(later_release, 10000, 10e-9) == pytest.approx(width + 5e-9, rel=1e-6)
    assert model.time_over_threshold(later_fire, 10000, 10e-9) == pytest.approx(width - 5e-9, rel=1e-6)


def test_small_hit_does_not_fire_and_threshold_is_consistent():
    p = parameters()
    threshold = model.threshold(p, 10e-9)
    assert model.time_over_threshold(p, 0.9 * threshold, 10e-9) is None
    assert model.time_over_threshold(p, 1.1 * threshold, 10e-9) is not None
    peak = model.pulse(p, threshold, 10e-9, to_peak=True)[1].max()
    assert peak == pytest.approx(model.level(p, 10e-9), rel=1e-4)


def test_trim_code_moves_threshold_by_its_step():
    p = parameters()
    low, high = model.threshold(p, 10e-9, code=7), model.threshold(p, 10e-9, code=9)
    assert high > low
    # about two steps over the gain, the return during the rise aside
    assert (high - low) == pytest.approx(2 * p.trim_step / p.gain, rel=0.25)


def test_leakage_moves_parameters_linearly():
    p = parameters(return_current=[8e-9, 10e-9])
    assert p.at_leak("return_current", 5e-9) == pytest.approx(9e-9)
    with pytest.raises(model.ModelError):
        p.at_leak("return_current", -1e-9)
    with pytest.raises(model.ModelError):
        p.at_leak("return_current", 30e-9)


def test_noise_of_parallel_density_alone():
    # V/I = (G/q)/(s + w_f) for a fast amplifier: integral S (G/q)^2/(w^2 + w_f^2) df = S (G/q)^2/(4 w_f)
    p = parameters(rise=0.05e-9, return_lag=0.05e-9, series_white=0.0, compensation_corner=1e-3)
    w_f = 9e-9 * p.gain / (Q_E * 0.065)
    expected_v = math.sqrt(p.parallel_density * (p.gain / Q_E) ** 2 / (4 * w_f))
    gain = model.pulse(p, 1000, 10e-9, to_peak=True)[1].max() / 1000
    assert model.noise(p, 10e-9, low=1.0) == pytest.approx(expected_v / gain, rel=0.02)


def test_noise_grows_with_leakage_and_series_density():
    p = parameters()
    assert model.noise(p, 20e-9) > model.noise(p, 10e-9) > model.noise(p, 0.0)
    assert model.noise(parameters(series_white=1e-15), 10e-9) > model.noise(p, 10e-9)


def test_nonlinearity_of_a_straight_line_is_small():
    assert model.nonlinearity(parameters()) < 5


def write(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


def test_load_refuses_missing_file_corner_and_garbage(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load("tt", tmp_path / "none.json")
    good = {"corners": {"tt": vars(parameters())}}
    assert model.load("tt", write(tmp_path, good)).gain == 22e-6
    with pytest.raises(model.ModelError, match="no corner 'slow_hot'"):
        model.load("slow_hot", write(tmp_path, good))
    broken = {"corners": {"tt": {k: v for k, v in vars(parameters()).items() if k != "gain"}}}
    with pytest.raises(model.ModelError, match="lack gain"):
        model.load("tt", write(tmp_path, broken))
    path = tmp_path / "garbled.json"
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load("tt", path)


def test_command_prints_and_fails_clearly(tmp_path, capsys):
    path = write(tmp_path, {"corners": {"tt": vars(parameters())}})
    assert model.main(["--charge", "4000", "--leak", "5n", "--parameters", str(path)]) == 0
    out = capsys.readouterr().out
    assert "time over threshold =" in out and "threshold =" in out and "noise =" in out
    assert model.main(["--charge", "4000", "--corner", "nokit", "--parameters", str(path)]) == 1
    assert "no corner 'nokit'" in capsys.readouterr().err


def test_committed_parameters_hold_every_corner():
    for corner in ("tt", "slow_cold", "slow_hot", "fast_cold"):
        p = model.load(corner)
        width = model.time_over_threshold(p, 10000, 10e-9)
        assert width is not None and 50e-9 < width < 1e-6


def test_nonnegative_fit_in_both_column_orders():
    rng = np.random.default_rng(7)
    basis = np.abs(rng.normal(size=(40, 3))) * np.array([1.0, 1e10, 1e-10])
    truth = np.array([2.0, 3e-10, 0.0])
    target = basis @ truth
    assert model_bench.nonnegative_fit(basis, target) == pytest.approx(truth, abs=1e-12)
    assert model_bench.nonnegative_fit(basis[:, ::-1], target) == pytest.approx(truth[::-1], abs=1e-12)


def test_fit_noise_recovers_known_densities():
    frequency = np.logspace(2, 10, 161)
    p = parameters()
    electrons = 1000.0
    injection = electrons * Q_E / model_bench.CAL_QV
    transimpedance = model.response(p, 10e-9, frequency)
    transfer = transimpedance * 2 * np.pi * frequency * injection
    omega = 2 * np.pi * frequency
    current = p.parallel_density + (omega * model_bench.NOMINAL_C_IN) ** 2 * p.series_white
    output = np.sqrt(current) * transimpedance
    ac = np.column_stack([frequency, transfer])
    noise = np.column_stack([frequency, output])
    parallel, white, flicker, corner, _ = model_bench.fit_noise(ac, noise, electrons, 22e-6)
    assert parallel == pytest.approx(p.parallel_density, rel=0.01)
    assert white == pytest.approx(p.series_white, rel=0.01)
    assert flicker == pytest.approx(0.0, abs=1e-12)
    assert corner == pytest.approx(1e5, rel=0.3)


def test_fall_return_from_a_linear_fall():
    time = np.arange(0, 600e-9, 0.2e-9)
    gain, current = 22e-6, 9e-9
    slope = gain * current / Q_E
    v = np.where(time < model_bench.HIT_TINJ, 0.6,
                 0.6 + np.maximum(0.2 - slope * (time - model_bench.HIT_TINJ), 0))
    wave = np.column_stack([time, v, time, v])
    assert model_bench.fall_return(wave, gain) == pytest.approx(current, rel=1e-3)


def test_undershoot_after_out_falls():
    time = np.arange(0, 800e-9, 0.2e-9)
    csa = np.full(time.size, 0.6)
    csa[(time > 300e-9) & (time < 400e-9)] = 0.59
    csa[(time > 150e-9) & (time < 250e-9)] = 0.55     # before OUT falls: not counted
    out = np.where((time > 110e-9) & (time < 280e-9), 1.2, 0.0)
    wave = np.column_stack([time, csa, time, out])
    assert model_bench.undershoot(wave, 1.2) == pytest.approx(0.01, abs=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.undershoot(np.column_stack([time, csa, time, np.zeros(time.size)]), 1.2)


def test_return_shape_of_a_balanced_pair_is_tanh():
    for v in (-0.1, -0.01, 0.0, 0.02, 0.2):
        assert model.return_shape(v, 0.065, 1.0) == pytest.approx(math.tanh(v / 0.065), abs=1e-12)


def test_return_shape_of_an_offset_pair():
    # slope 1/a at rest, full return above the linear range, -1/k below it
    for ratio in (0.5, 1.5, 3.0):
        slope = (model.return_shape(1e-6, 0.09, ratio) - model.return_shape(-1e-6, 0.09, ratio)) / 2e-6
        assert slope == pytest.approx(1 / 0.09, rel=1e-4)
        assert model.return_shape(2.0, 0.09, ratio) == pytest.approx(1.0)
        assert model.return_shape(-2.0, 0.09, ratio) == pytest.approx(-1 / ratio, rel=1e-6)
    # a pair that favours Ma saturates sooner above the balance than tanh
    assert model.return_shape(0.1, 0.09, 1.5) > math.tanh(0.1 / 0.09)


def test_width_from_steps_inverts_the_shape_in_both_orders():
    for ratio in (0.5, 1.0, 1.5, 3.0):
        small = model.return_shape(0.015, 0.09, ratio) * 7e-9
        large = model.return_shape(0.15, 0.09, ratio) * 7e-9
        width, full = model.width_from_steps(0.015, 0.15, small, large, ratio)
        assert width == pytest.approx(0.09, rel=1e-6)
        assert full == pytest.approx(7e-9, rel=1e-6)
    wide = model.width_from_steps(0.015, 0.15, 0.2, 1.0, 1.5)[0]
    narrow = model.width_from_steps(0.015, 0.15, 0.4, 1.0, 1.5)[0]
    assert wide > narrow


def test_width_from_steps_refuses_a_share_without_a_linear_range():
    for share in (0.05, 1.0, 1.2):
        with pytest.raises(model.ModelError):
            model.width_from_steps(0.015, 0.15, share, 1.0, 1.0)
