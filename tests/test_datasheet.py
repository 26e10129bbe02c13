"""Datasheet reader tests."""

import struct
from pathlib import Path

import numpy as np
import pytest

from albpixelfront import datasheet, measure
from albpixelfront.datasheet import DatasheetError, Run

CASES = Path(__file__).parent / "cases"
TOT = ["tot_2000_ns", "tot_10000_ns", "tot_20000_ns", "vthr_found"]
NOISE = Run("noise", ("noise",), datasheet.CORNERS)
TRIM = Run("trim", ("trim",), ("tt",), samples=None, heavy=True)


# figures printed as 'name = number'

def test_figures_reads_asked_names_and_leaves_ngspice_lines():
    found = datasheet.figures(CASES / "datasheet_tot.log", TOT)
    assert found == {"tot_2000_ns": 91.25, "tot_10000_ns": 209.25, "tot_20000_ns": 360.1,
                     "vthr_found": pytest.approx(0.62070878446)}


def test_figures_reads_a_measure_line_with_its_window():
    found = datasheet.figures(CASES / "datasheet_tot.log", ["thr_out"])
    assert found["thr_out"] == pytest.approx(5.58902e-6)


def test_figures_refuses_a_printed_name_with_two_values():
    with pytest.raises(DatasheetError, match="another value"):
        datasheet.figures(CASES / "datasheet_tot_twice.log", ["tot_2000_ns"])


@pytest.mark.parametrize("case", ["datasheet_tot_nan.log", "datasheet_tot_cut.log"])
def test_figures_refuses_a_garbled_line(case):
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.figures(CASES / case, TOT)


def test_figures_refuses_a_missing_figure():
    with pytest.raises(DatasheetError, match="no figure tot_5000_ns"):
        datasheet.figures(CASES / "datasheet_tot.log", TOT + ["tot_5000_ns"])


def test_figures_refuses_a_missing_log(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.figures(tmp_path / "run.log", TOT)


def test_figures_refuses_an_empty_log(tmp_path):
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(DatasheetError, match="empty"):
        datasheet.figures(tmp_path / "run.log", TOT)


# vectors printed as ngspice tables

def test_vector_reads_trips_and_the_dnl_across_a_page():
    trips = datasheet.vector(CASES / "datasheet_dac.log", "trips", 16)
    dnl = datasheet.vector(CASES / "datasheet_dac.log", "dnl", 15)
    assert trips[0] == 0.637529 and trips[15] == 0.572729
    expected, worst, monotonic = measure.dnl(trips)
    assert dnl == pytest.approx(expected, abs=1e-9)
    assert monotonic and worst == pytest.approx(datasheet.figures(
        CASES / "datasheet_dac.log", ["dnl_max_lsb"])["dnl_max_lsb"])


def test_vector_refuses_a_short_table():
    with pytest.raises(DatasheetError, match="15 of its 16"):
        datasheet.vector(CASES / "datasheet_dac.log", "dnl", 16)


def test_vector_refuses_a_garbled_row(tmp_path):
    text = (CASES / "datasheet_dac.log").read_text().replace("5.9958900000e-01", "5.99589.0e-01")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(DatasheetError, match="garbled row of trips"):
        datasheet.vector(tmp_path / "run.log", "trips", 16)


def test_vector_refuses_a_log_without_it(tmp_path):
    with pytest.raises(DatasheetError, match="0 of its 16"):
        datasheet.vector(CASES / "datasheet_tot.log", "trips", 16)


# values.csv

def test_values_reads_each_corner():
    found = datasheet.values(CASES / "datasheet_values.csv")
    assert datasheet.row_value(found, "enc", "slow_hot", "case") == 148.9
    assert len(found["enc"]) == 4


@pytest.mark.parametrize("case, message", [("datasheet_values_short.csv", ":3: 3 fields"),
                                           ("datasheet_values_text.csv", "no number")])
def test_values_refuses_a_garbled_line(case, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.values(CASES / case)


def test_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.values(tmp_path / "values.csv")


def test_row_value_refuses_a_missing_corner():
    found = datasheet.values(CASES / "datasheet_values.csv")
    with pytest.raises(DatasheetError, match="0 values"):
        datasheet.row_value(found, "enc", "fast_hot", "case")


# signoff sim's summary of each run

def test_judge_passes_whole_runs_and_a_missed_row():
    datasheet.judge(NOISE, (CASES / "datasheet_sim.log").read_text(), 1)
    datasheet.judge(TRIM, (CASES / "datasheet_sim_samples_good.log").read_text(), 0)


@pytest.mark.parametrize("case, run", [("datasheet_sim_failed.log", NOISE),
                                       ("datasheet_sim_samples.log", TRIM)])
def test_judge_refuses_a_failed_run(case, run):
    with pytest.raises(DatasheetError, match="a run failed"):
        datasheet.judge(run, (CASES / case).read_text(), 1)


def test_judge_refuses_a_missing_corner_and_an_error_exit():
    text = (CASES / "datasheet_sim.log").read_text().replace("noise fast_cold", "noise fast_hot")
    with pytest.raises(DatasheetError, match="no summary for fast_cold"):
        datasheet.judge(NOISE, text, 0)
    with pytest.raises(DatasheetError, match="exited 2"):
        datasheet.judge(NOISE, (CASES / "datasheet_sim.log").read_text(), 2)


# pins and plots

def test_pins_follow_the_channel_netlist():
    assert datasheet.pins(datasheet.ROOT / datasheet.CHANNEL)[:3] == ["IN", "OUT", "VDD"]


def test_pins_refuse_a_netlist_with_another_pin(tmp_path):
    (tmp_path / "channel.spice").write_text(".subckt channel IN OUT VDD VSS IREF VREF VTHR T3 T2 T1 T0 EN\n.ends\n")
    with pytest.raises(DatasheetError, match="new EN"):
        datasheet.pins(tmp_path / "channel.spice")


def test_enc_plot_is_small_and_640_px_wide(tmp_path):
    enc = {corner: 130.0 + index for index, corner in enumerate(datasheet.CORNERS)}
    path = tmp_path / "enc.png"
    datasheet.plot_enc({"enc": enc, "kind": "extracted"}, 180, path)
    header = path.read_bytes()[:24]
    width, height = struct.unpack(">II", header[16:24])
    assert header[:8] == b"\x89PNG\r\n\x1a\n" and width == 640 and height == 300
    assert path.stat().st_size < datasheet.LARGEST_PNG
