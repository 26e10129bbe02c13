"""Side-by-side comparison of two runs' figures and times."""

import math
import os

import pytest

from albpixelfront import ci_speed

LOG = """\
base_settled        =  6.058033e-01 from=  2.000000e-06 to=  3.000000e-06
op1.op1.base_op = 6.0580324133e-01
 meas tran t_csa_rise when v(xch.csaout)=0.6 rise=1 failed!
dnl_max_lsb = 1.0933927371e-01
Index   trips
--------------------------------------------------------------------------------
0\t6.3420300000e-01\t
1\t6.3000020000e-01\t
                            * run at tt
Index   v-sweep         dnl
--------------------------------------------------------------------------------
0\t5.8134200000e-01\t5.9885675857e-02\t
1\t5.8130200000e-01\t
"""


def test_log_figures_reads_values_failed_measures_and_vector_tables():
    found = ci_speed.log_figures(LOG)
    assert found["base_settled"] == pytest.approx(0.6058033)
    # as signoff reads them: one plot's prefix, no more
    assert "base_op" not in found and "op1" not in found
    assert math.isnan(found["t_csa_rise"])
    assert found["dnl_max_lsb"] == pytest.approx(0.10933927371)
    assert found["trips[0]"] == pytest.approx(0.634203) and found["trips[1]"] == pytest.approx(0.6300002)
    assert found["dnl[0]"] == pytest.approx(0.059885675857) and "dnl[1]" not in found
    assert not any(name.startswith("v-sweep") for name in found)


def make_run(root, bench, point, text, seconds):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
    (folder / "run.log").write_text(text)
    os.utime(folder / "run.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def test_compare_judges_by_one_percent_or_resolution(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    make_run(old, "hit", "tt", "gain_uv_per_e = 20.0\nvthr_found = 0.6200\nt_fire_ns = 16.50\n"
                               "thr_found_e = 1003.125\nthr_out = 1.32\n", 60)
    # VTHR one bisection step away, t_fire 0.4 % off, the last trial quiet
    make_run(new, "hit", "tt", "gain_uv_per_e = 20.0\nvthr_found = 0.62003\nt_fire_ns = 16.566\n"
                               "thr_found_e = 996.875\nthr_out = 1.5e-6\n", 20)
    make_run(old, "twohit", "tt", "gain_uv_per_e = 20.0\nshift_1u_e = 14.38\n", 50)
    make_run(new, "twohit", "tt", "gain_uv_per_e = 20.0\nshift_1u_e = 25.0\n", 25)
    rows, times = ci_speed.compare(old, new)
    verdict = {(row["bench"], row["figure"]): row["verdict"] for row in rows}
    assert verdict["hit", "gain_uv_per_e"] == "equal"
    assert verdict["hit", "vthr_found"] == "within 1 %"
    assert verdict["hit", "t_fire_ns"] == "within 1 %"
    assert verdict["hit", "thr_found_e"] == "within 1 %"
    assert verdict["hit", "thr_out"] == "within resolution"
    # 10.6 e- is more than two levels at the solver's reltol (6 e- at this gain)
    assert verdict["twohit", "shift_1u_e"] == "OUTSIDE"
    assert times == [("hit", "tt", 60, 20), ("twohit", "tt", 50, 25)]
    assert ci_speed.main([str(old), str(new), "--csv", str(tmp_path / "all.csv"),
                          "--markdown", str(tmp_path / "all.md")]) == 2
    text = (tmp_path / "all.md").read_text()
    assert "| hit | 1 | 60 | 20 | 3.00 |" in text and "| all | 2 | 110 | 45 | 2.44 |" in text


def test_runs_must_pair_up(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    make_run(old, "hit", "tt", "works = 1\n", 1)
    make_run(new, "hit", "slow_cold", "works = 1\n", 1)
    with pytest.raises(ci_speed.CompareError, match="only one of the folders"):
        ci_speed.compare(old, new)
