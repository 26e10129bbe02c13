"""Trim flow tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from albpixelfront import trim

ROOT = Path(__file__).resolve().parent.parent
TOY = Path(__file__).parent / "cases" / "trim_toy"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
FIGURE = re.compile(r"(\w+) = (-?[\d.]+(?:e[+-]?\d+)?)")

# toy trim weights: bit 3 is 8.4 codes, the others binary
WEIGHTS = np.array([8.4 * (c >> 3 & 1) + 4 * (c >> 2 & 1) + 2 * (c >> 1 & 1) + (c & 1)
                    for c in range(16)])


def test_spice_number():
    assert trim.spice_number("4.8f") == pytest.approx(4.8e-15)
    assert trim.spice_number("20meg") == pytest.approx(2e7)
    assert trim.spice_number("1u") == pytest.approx(1e-6)
    assert trim.spice_number("0.622") == 0.622
    assert trim.spice_number("2.5e-3V") == pytest.approx(2.5e-3)
    with pytest.raises(ValueError):
        trim.spice_number("{vdd/2}")


def test_deck_params_and_strip():
    text = (TOY / "trim_circuit.sp").read_text()
    params = trim.deck_params(text + ".param half={vdd/2}\n")
    assert params["vthr"] == 0.622 and params["tstop"] == pytest.approx(1e-6)
    assert "half" not in params
    channel = trim.strip_deck((TOY / "channel.spice").read_text()
                              + ".control\nrun\n.endc\n.end\n")
    assert ".include" not in channel and "run" not in channel and ".end\n" not in channel
    assert ".subckt channel" in channel and ".ends" in channel


def test_code_bits():
    assert trim.code_bits(8) == {"b3": 1, "b2": 0, "b1": 0, "b0": 0}
    assert trim.code_bits(5) == {"b3": 0, "b2": 1, "b1": 0, "b0": 1}


def test_thresholds_from_trips():
    # discriminator fires when csaout - VTHR + offset > 0
    baseline, gain, vthr = 0.6, 20e-6, 0.625
    offsets = 1e-3 * (WEIGHTS - 8.4)
    trips = baseline + offsets                  # VTHR where OUT flips at rest
    truth = (vthr - baseline - offsets) / gain  # charge that lifts csaout far enough
    assert np.allclose(trim.thresholds_e(vthr, trips, gain), truth)
    assert trim.thresholds_e(vthr, trips, gain)[8] == pytest.approx(1250.0)
    # the threshold rises with vthr
    assert np.all(trim.thresholds_e(vthr + 1e-3, trips, gain) > truth)


class StubBench:
    """Trip points from a weight table: 1 mV per unit, falling with the code."""

    def __init__(self, weights, predicted_ok=True):
        self.weights = np.asarray(weights, dtype=float)
        self.vthr = 0.62
        self.swept = []
        self.predicted_ok = predicted_ok

    def trip(self, code, predicted=None, span=None):
        self.swept.append(code)
        trip = 0.6 - 1e-3 * (self.weights[code] - self.weights[8])
        if predicted is not None:
            assert abs(trip - predicted) < span or not self.predicted_ok
        return trip


@pytest.mark.parametrize("target", [-400.0, 0.0, 610.0, 975.0, 1000.0, 1290.0, 1900.0, 3000.0])
def test_choose_code_matches_all_codes(target):
    gain = 20e-6
    bench = StubBench(WEIGHTS)
    trips = {8: bench.trip(8)}
    code, lsb_e, _ = trim.choose_code(bench, gain, 0.0, trips, target)
    everything = trim.thresholds_e(bench.vthr, [StubBench(WEIGHTS).trip(c) for c in range(16)], gain)
    assert code == trim.measure.pick_code(everything, target)
    assert lsb_e == pytest.approx(1e-3 / gain)
    # a few codes, never all
    assert len(set(bench.swept)) <= 6


def test_choose_code_refuses_a_code_that_goes_back():
    weights = WEIGHTS.copy()
    weights[11] = weights[9] - 0.2           # code 11 under code 9
    bench = StubBench(weights, predicted_ok=False)
    trips = {8: bench.trip(8)}
    with pytest.raises(trim.TrimError, match="one way"):
        trim.choose_code(bench, 20e-6, 0.0, trips, 1000.0 + 2.6 * 50)


class StubTrimBench(StubBench):
    """Hits that need more over the DC estimate the higher the threshold."""

    gain_v_per_e = 20e-6

    def __init__(self, weights, offset_v):
        super().__init__(weights)
        self.offset_v = offset_v
        self.bisected = []

    def operating_point(self, code, vthr):
        return 0.6, False

    def gain(self, code):
        return self.gain_v_per_e, 1000.0

    def trip(self, code, predicted=None, span=None):
        if predicted is not None:
            predicted -= self.offset_v
        return super().trip(code, predicted, span) + self.offset_v

    def true_threshold(self, code):
        dc = (self.vthr - self.trip(code)) / self.gain_v_per_e
        return dc + 0.1 * dc + 20

    def threshold(self, code, vthr, estimate=None, near=None, steps=None):
        self.bisected.append(code)
        return self.true_threshold(code)


@pytest.mark.parametrize("offset_mv", [-9.0, -4.0, 0.0, 3.0, 7.5])
def test_trim_picks_the_nearest_hit_threshold(offset_mv):
    # the excess at mid-scale misleads the code estimate; the recheck with
    # the excess at the picked code finds the code nearest 1000 e- by hits
    bench = StubTrimBench(WEIGHTS, offset_mv * 1e-3)
    figures = trim.trim(bench, 0.62, 1000.0)
    truth = [bench.true_threshold(c) for c in range(16)]
    assert figures["code"] == trim.measure.pick_code(truth, 1000.0)
    assert figures["thr_trimmed_e"] == pytest.approx(truth[figures["code"]])
    assert len(bench.bisected) <= 4


def run_trim(tmp_path, *args, library="mos_tt", netlist=TOY / "leaves.spice", seed=1, run="run"):
    header = tmp_path / "header.spice"
    header.write_text(f"* stand-in sign-off header\n"
                      f".lib {MODELS}/cornerMOSlv.lib {library}\n"
                      f".option seed={seed}\n.temp 27\n.param vdd=1.2\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / run),
               SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt", SIGNOFF_SEED=str(seed))
    env.pop("SIGNOFF_VTHR", None)
    done = subprocess.run(
        [sys.executable, "-m", "albpixelfront.trim", "--channel", str(TOY / "channel.spice"),
         "--bench", str(TOY / "trim_circuit.sp"), *args],
        env=env, capture_output=True, text=True, timeout=120)
    return done


def figures(stdout):
    lines = stdout.splitlines()
    found = dict(FIGURE.fullmatch(line).groups() for line in lines)
    return {name: float(value) for name, value in found.items()}


def toy_prediction(f):
    """Code and threshold that the toy's weights give from the trim's own figures."""
    # trim_lsb_e spans codes 8 to 15, which differ by 7 weight units
    unit_e = f["trim_lsb_e"]
    return f["thr_untrimmed_e"] - unit_e * (WEIGHTS - 8.4)


def test_trim_toy_end_to_end(tmp_path):
    done = run_trim(tmp_path, "--vthr", "0.622")
    assert done.returncode == 0, done.stderr
    f = figures(done.stdout)
    vthr = 0.622
    # core gain 1000: baseline at 1000/1001 of VREF, Q/Cf of 8 fF
    assert f["baseline_v"] == pytest.approx(0.6 * 1000 / 1001, abs=1e-5)
    assert f["gain_uv_per_e"] == pytest.approx(20.03, rel=0.01)
    assert f["vthr_v"] == vthr
    # code 8 has no trim offset: the threshold is (vthr - baseline) / gain
    gain = f["gain_uv_per_e"] * 1e-6
    assert f["thr_untrimmed_e"] == pytest.approx((vthr - f["baseline_v"]) / gain, rel=0.01)
    predicted = toy_prediction(f)
    code = int(np.argmin(np.abs(predicted - 1000)))
    assert f["code"] == code
    assert f["thr_trimmed_e"] == pytest.approx(predicted[code], rel=0.01)
    assert abs(f["thr_trimmed_e"] - 1000) < 0.6 * f["trim_lsb_e"]
    assert "thr_typical_e" not in f and "dnl_max_lsb" not in f
    assert (tmp_path / "run" / "trim.sp").exists() and (tmp_path / "run" / "trim.log").exists()


def test_trim_toy_across_a_large_msb_step(tmp_path):
    # bit 3 at 9.4 units: the trip points under code 8 lie 1.4 units off the
    # line through codes 8 to 15, outside the predicted sweep, so the trim
    # must find them with whole-window sweeps
    netlist = tmp_path / "leaves.spice"
    text = (TOY / "leaves.spice").read_text()
    netlist.write_text(text.replace("8.4*v(t3)", "9.4*v(t3)").replace("- 8.4m", "- 9.4m"))
    done = run_trim(tmp_path, "--vthr", "0.622", "--target", "1500", netlist=netlist)
    assert done.returncode == 0, done.stderr
    assert "no trip within" in done.stderr
    f = figures(done.stdout)
    weights = WEIGHTS + (WEIGHTS >= 8.4)
    predicted = f["thr_untrimmed_e"] - f["trim_lsb_e"] * (weights - 9.4)
    code = int(np.argmin(np.abs(predicted - 1500)))
    assert code < 8 and f["code"] == code
    assert f["thr_trimmed_e"] == pytest.approx(predicted[code], rel=0.01)


def test_trim_default_vthr_is_typical_1000_e(tmp_path):
    # without --vthr the threshold voltage comes from the circuit without mismatch
    done = run_trim(tmp_path, library="mos_tt_mismatch", seed=3)
    assert done.returncode == 0, done.stderr
    assert "from the typical circuit" in done.stderr
    header = (tmp_path / "run" / "header_typical.spice").read_text()
    assert "mos_tt_mismatch" not in header and "mos_tt" in header
    f = figures(done.stdout)
    # the charge scan puts the typical circuit's threshold at 1000 e-
    assert f["thr_typical_e"] == pytest.approx(1000, abs=7)
    # the toy has no dynamic offset: the DC level of 1000 e- over the baseline
    (tmp_path / "typical").mkdir()
    typical = run_trim(tmp_path / "typical", "--vthr", str(f["vthr_v"]))
    assert typical.returncode == 0, typical.stderr
    assert figures(typical.stdout)["thr_untrimmed_e"] == pytest.approx(1000, abs=7)


def test_samples_of_a_run_share_the_typical_search(tmp_path):
    # the first sample searches the typical circuit for VTHR, the next reads it
    first = run_trim(tmp_path, library="mos_tt_mismatch", seed=1)
    assert first.returncode == 0, first.stderr
    assert "searched once for the run" not in first.stderr
    second = run_trim(tmp_path, library="mos_tt_mismatch", seed=2, run="run2")
    assert second.returncode == 0, second.stderr
    assert f"searched once for the run by {tmp_path / 'run'}" in second.stderr
    f1, f2 = figures(first.stdout), figures(second.stdout)
    assert f2["vthr_v"] == f1["vthr_v"] and f2["thr_typical_e"] == f1["thr_typical_e"]
    # mismatch still acts on the sample itself
    assert f2["thr_untrimmed_e"] != f1["thr_untrimmed_e"]
    assert len(list(tmp_path.glob("typical-*.json"))) == 1


def test_typical_key_leaves_out_only_the_seed_and_title():
    header = "* tt sample 1\n.lib /k/cornerMOSlv.lib mos_tt_mismatch\n.option seed=1 reltol=1e-4\n.param vdd=1.2\n"
    key = trim.typical_key(header, "net", "ch", "bench", 1.2, 1000.0)
    other = header.replace("sample 1", "sample 7").replace("seed=1", "seed=7")
    assert trim.typical_key(other, "net", "ch", "bench", 1.2, 1000.0) == key
    for changed in (header.replace("mos_tt", "mos_ss"), header.replace("reltol=1e-4", "reltol=1e-3")):
        assert trim.typical_key(changed, "net", "ch", "bench", 1.2, 1000.0) != key
    assert trim.typical_key(header, "net2", "ch", "bench", 1.2, 1000.0) != key
    assert trim.typical_key(header, "net", "ch", "bench", 1.32, 1000.0) != key
    assert trim.typical_key(header, "net", "ch", "bench", 1.2, 900.0) != key


def test_typical_header_drops_mismatch_sections():
    text = ".lib /k/cornerMOSlv.lib mos_tt_mismatch\n.lib /k/cornerRES.lib res_typ_mismatch\n.option seed=4\n"
    plain = trim.typical_header(text)
    assert "mos_tt\n" in plain and "res_typ\n" in plain and "_mismatch" not in plain


def test_trim_with_mismatch(tmp_path):
    done = run_trim(tmp_path, library="mos_tt_mismatch", seed=1)
    assert done.returncode == 0, done.stderr
    f = figures(done.stdout)
    # this draw puts the untrimmed threshold well off; trim brings it back
    assert abs(f["thr_untrimmed_e"] - 1000) > f["trim_lsb_e"]
    assert abs(f["thr_trimmed_e"] - 1000) < 0.6 * f["trim_lsb_e"]


def test_trim_sample_that_fires_at_rest(tmp_path):
    # under the baseline OUT is high at rest at mid-scale: the untrimmed
    # threshold comes from the DC trip point, and the end code is the best
    done = run_trim(tmp_path, "--vthr", "0.59")
    assert done.returncode == 0, done.stderr
    assert "OUT is high at rest at mid-scale" in done.stderr
    f = figures(done.stdout)
    gain = f["gain_uv_per_e"] * 1e-6
    assert f["thr_untrimmed_e"] == pytest.approx((0.59 - f["baseline_v"]) / gain, rel=0.02)
    assert f["code"] == 0 and 0 < f["thr_trimmed_e"] < 100


@pytest.mark.parametrize("vthr, message", [
    ("0.8", "does not fire at the upper bound"),
    ("0.57", "OUT is high at rest with code 0"),
])
def test_trim_without_bracket_fails(tmp_path, vthr, message):
    done = run_trim(tmp_path, "--vthr", vthr)
    assert done.returncode == 1
    assert message in done.stderr and "Traceback" not in done.stderr
    assert done.stdout == ""


def test_trim_bad_netlist_fails(tmp_path):
    netlist = tmp_path / "leaves.spice"
    text = (TOY / "leaves.spice").read_text()
    netlist.write_text(text[:text.index("* discriminator")])
    done = run_trim(tmp_path, netlist=netlist)
    assert done.returncode == 1
    assert "unknown subckt" in done.stderr and "Traceback" not in done.stderr
    assert done.stdout == ""


def test_trim_missing_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-m", "albpixelfront.trim"], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_drawn_channel_names_its_inner_nets_flat():
    flat = ".subckt channel IN OUT\nX0 VDD xkrum_kf OUT VDD sg13_lv_pmos w=1u l=1u\n.ends\n"
    schematic = ".subckt channel IN OUT\nxkrum IN csaout VREF VDD VSS vbnk OUT krum\n.ends\n"
    assert trim.drawn_channel(flat)
    assert not trim.drawn_channel(schematic)
    assert not trim.drawn_channel(".subckt csa IN OUT\n.ends\n")
    text = ".nodeset v(xch.xkrum.kf)=0.6 v(xch.csaout)=0.6\nlet a = v(xch.xdisc.tail) - v(xkrum.kf)"
    assert trim.flat_nodes(text) == (".nodeset v(xch.xkrum_kf)=0.6 v(xch.csaout)=0.6\n"
                                     "let a = v(xch.xdisc_tail) - v(xkrum.kf)")
