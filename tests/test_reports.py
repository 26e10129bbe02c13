"""Noise-share and headroom report tests."""

import math

import pytest

from albpixelfront import headroom, noise_report, records, results

NOISE = """onoise_total = 5.000000e-03
onoise_total_n.xch.xcsa.xm1.nsg13_lv_nmos = 4.000000e-03
onoise_total_n.xch.xcsa.xm1.nsg13_lv_nmos_idid = 3.000000e-03
onoise_total_n.xch.xcsa.xm1.nsg13_lv_nmos_flicker = 1.000000e-03
onoise_total_rnoise = 4.000000e-03
onoise_total_rnoise_thermal = 4.000000e-03
onoise_total_rnoise_1overf = 0.000000e+00
"""


def test_noise_shares_add_sources_in_power_and_skip_bare_lines():
    total, ranked = noise_report.shares(NOISE)
    assert total == pytest.approx(5e-3)
    assert ranked[0] == ("rnoise", pytest.approx(4e-3))
    assert ranked[1] == ("xch.xcsa.xm1", pytest.approx(math.sqrt(10) * 1e-3))


def test_noise_ranking_does_not_depend_on_line_order():
    lines = NOISE.strip().splitlines()
    _, forward = noise_report.shares("\n".join(lines))
    _, backward = noise_report.shares("\n".join(reversed(lines)))
    assert forward == backward


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-3\n", "onoise_total = nan\nonoise_total_r1 = 1\nonoise_total_r1_thermal = nan\n"])
def test_noise_report_refuses_missing_or_garbled_logs(text):
    with pytest.raises(noise_report.ReportError):
        noise_report.shares(text)


def test_noise_report_fails_on_missing_file(tmp_path, capsys):
    assert noise_report.main([str(tmp_path / "absent.txt")]) == 1
    assert "error" in capsys.readouterr().err


HEADROOM = """tran1.op_ok = 1.0000000000e+00
node in = 0.42
node krum_f = 0.65
node krum_tail = 0.20
node csaout = 0.59
node output_floor = 0.42
vds xcsa.xm1 = 0.30
vdss xcsa.xm1 = 0.10
vgt xcsa.xm1 = 0.05
vds xkrum.xma = 0.12
vdss xkrum.xma = 0.11
vgt xkrum.xma = -0.1
"""


def test_headroom_parses_nodes_and_margins():
    nodes, margins = headroom.parse(HEADROOM, 27)
    assert nodes["in"] - nodes["krum_tail"] == pytest.approx(0.22)
    # strong inversion: Vdsat + 50 mV; weak: 4 UT, 103.4 mV at 27 C
    assert margins["xcsa.xm1"] == pytest.approx(0.15)
    assert margins["xkrum.xma"] == pytest.approx(0.12 - 0.10347, abs=1e-4)


def test_headroom_weak_inversion_bar_follows_temperature():
    cold = headroom.margin(0.1, 0.2, -0.1, 0)
    hot = headroom.margin(0.1, 0.2, -0.1, 70)
    assert cold > 0 > hot


def test_headroom_flags_short_margins_both_ways():
    assert headroom._flag(0.03, 0.05) == "**0.030**"
    assert headroom._flag(0.06, 0.05) == "0.060"


@pytest.mark.parametrize("text", [
    HEADROOM.replace("tran1.op_ok = 1.0000000000e+00", "tran1.op_ok = 0.0000000000e+00"),
    HEADROOM.replace("vds xcsa.xm1 = 0.30", "vds xcsa.xm1 = "),
    HEADROOM.replace("vgt xkrum.xma = -0.1\n", ""),
    "op_ok = 1\n",
])
def test_headroom_refuses_failed_or_garbled_logs(text):
    with pytest.raises(headroom.HeadroomError):
        headroom.parse(text, 27)


VALUES = """row,where,value,unit,netlist
enc,tt,120.0,e- rms,configured
enc,slow_hot,150.0,e- rms,configured
dac_range,tt,1200.0,e-,configured
dac_range,fast_cold,1100.0,e-,configured
"""
SPECS = [{"name": "enc", "max": 180, "unit": "e- rms"}, {"name": "dac_range", "min": 600, "unit": "e-"},
         {"name": "model_tot", "max": 10, "unit": "%"}]


def _values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return results.read_values(path)


def test_results_pick_the_worst_corner_in_both_orders(tmp_path):
    header, *lines = VALUES.strip().splitlines()
    for text in ("\n".join([header, *lines]), "\n".join([header, *reversed(lines)])):
        table = results.rows(SPECS, _values(tmp_path, text), {"model_tot"})
        assert "| enc | at most 180 e- rms |  |  | 120 / 150 (slow_hot) | met |" in table
        assert "| dac_range | at least 600 e- |  |  | 1200 / 1100 (fast_cold) | met |" in table
        assert "| model_tot | at most 10 % |  |  |  | pending, not built yet |" in table


def test_results_set_model_schematic_and_extracted_apart(tmp_path):
    schematic = _values(tmp_path, "row,where,value,unit,netlist\nenc,tt,118.0,e- rms,schematic\n"
                                  "enc,slow_hot,146.0,e- rms,schematic\n")
    model = {"enc_model_e": [("tt", 110.0), ("slow_hot", 130.0), ("fast_cold", 120.0)]}
    specs = SPECS[:2] + [{"name": "model_tot", "figure": "model.tot_error_pct", "max": 10, "unit": "%"}]
    values = _values(tmp_path, VALUES + "model_tot,tt,0.4,%,configured\nmodel_tot,slow_hot,1.2,%,configured\n")
    table = results.rows(specs, values, set(), schematic, model)
    assert ("| enc | at most 180 e- rms | 110 / 130 (slow_hot) | 118 / 146 (slow_hot) | "
            "120 / 150 (slow_hot) | met |") in table
    assert "| model_tot | at most 10 % | 0.4 / 1.2 (slow_hot) |  |  | met |" in table


def test_results_read_the_model_logs_and_refuse_garbage(tmp_path):
    for corner, value in (("tt", "110"), ("slow_hot", "130")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(f"model: progress\nenc_model_e = {value}\n")
    assert results.model_values(tmp_path) == {"enc_model_e": [("slow_hot", 130.0), ("tt", 110.0)]}
    (tmp_path / "tt" / "command.log").write_text("enc_model_e = lots\n")
    with pytest.raises(results.ResultsError):
        results.model_values(tmp_path)
    with pytest.raises(results.ResultsError):
        results.model_values(tmp_path / "absent")


def test_results_mark_a_missed_row(tmp_path):
    table = results.rows([{"name": "enc", "max": 130, "unit": "e- rms"}], _values(tmp_path, VALUES), set())
    assert "150 (slow_hot) | missed |" in table


@pytest.mark.parametrize("text", ["", "row,where\n", VALUES.replace("150.0", "n/a"),
                                  VALUES + "enc,tt\n", VALUES + "enc,tt,1.0,e-,configured,extra\n"])
def test_results_refuse_missing_or_garbled_values(tmp_path, text):
    with pytest.raises(results.ResultsError):
        _values(tmp_path, text)


def test_results_refuse_a_missing_file(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "absent.csv")


def test_results_call_a_row_without_limit_reported(tmp_path):
    text = "row,where,value,unit,netlist\nspread,\"tt, sigma of 30 samples\",440.0,e- rms,schematic\n"
    table = results.rows([{"name": "spread", "stretch": True, "unit": "e- rms"}], _values(tmp_path, text), set())
    assert "| spread | reported e- rms |  | 440 / 440 (tt, sigma of 30 samples) |  | reported |" in table


# a record names a row that a run left without figures, and counts it missed
RECORD_LOG = """hit tt: works=1
row channel_works, not measured: 1 of 11 runs gave no value: at ss_0c_1v32, ngspice: error: a | b
row t_fire, met on the schematic: 16.7 ns (at most 35) at tt
"""


def test_record_lists_a_row_without_figures_as_missed():
    unmeasured = records.unmeasured_rows(RECORD_LOG)
    assert unmeasured == {"channel_works": "1 of 11 runs gave no value: at ss_0c_1v32, ngspice: error: a | b"}
    specs = [{"name": "channel_works", "min": 1}, {"name": "t_fire", "max": 35, "unit": "ns"}]
    values = {"t_fire": [("tt", 16.7, "schematic")]}
    table, missed = records.value_table(specs, values, unmeasured)
    assert missed == 1
    row = next(line for line in table.splitlines() if line.startswith("| channel_works"))
    assert "not measured" in row and row.count("|") == 6
    assert "| t_fire | tt | 16.7 ns | at most 35 | met, schematic |" in table
