"""ngspice session tests."""

import os
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from albpixelfront.session import Session, SessionError

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")

RC_DECK = f"""* rc and one nmos
.lib {MODELS}/cornerMOSlv.lib mos_tt
.param rr=1k
vd d 0 0.6
vg g 0 0.5
xn d g 0 0 sg13_lv_nmos w=1u l=1u
v1 a 0 pulse(0 1 1n 10p 10p 30n 60n)
r1 a b {{rr}}
c1 b 0 1p
"""

PAIR_DECK = f"""* mismatch pair
.lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.option seed=3
.param vgate=0.3
vg g 0 {{vgate}}
vd1 d1 0 0.6
vd2 d2 0 0.6
xn1 d1 g 0 0 sg13_lv_nmos w=2u l=1u
xn2 d2 g 0 0 sg13_lv_nmos w=2u l=1u
"""


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    with Session(log=tmp_path_factory.mktemp("ngspice") / "session.log") as s:
        yield s


def rc_value(session, at):
    time = session.vector("time")
    return float(np.interp(at, time, session.vector("v(b)")))


def test_two_runs_with_changed_parameter(session, capfd):
    session.load(RC_DECK)
    session.op()
    drain = -session.vector("i(vd)")[0]
    assert 1e-6 < drain < 1e-4            # a kit nmos in saturation
    session.run_tran(20e-9)
    fast = rc_value(session, 6e-9)
    session.alter(rr=3000.0)
    session.run_tran(20e-9)
    slow = rc_value(session, 6e-9)
    # 5 ns after the edge: 1 - exp(-t/RC) for RC of 1 ns and 3 ns
    assert fast == pytest.approx(1 - np.exp(-5.0), rel=2e-3)
    assert slow == pytest.approx(1 - np.exp(-5.0 / 3), rel=2e-3)
    assert capfd.readouterr().out == ""    # ngspice chatter stays in the log


def test_mismatch_draw_kept_over_alter(session):
    session.load(PAIR_DECK)
    session.op()
    first = session.vector("i(vd1)")[0], session.vector("i(vd2)")[0]
    session.alter(vgate=0.3)
    session.op()
    again = session.vector("i(vd1)")[0], session.vector("i(vd2)")[0]
    assert first[0] != pytest.approx(first[1], rel=1e-3)    # a draw per instance
    assert again == first


def test_run_stopped_short_raises(session):
    session.load(RC_DECK)
    session.command("stop when time > 15n")
    try:
        with pytest.raises(SessionError, match="stopped at"):
            session.run_tran(40e-9)
    finally:
        session.command("delete all")
    session.run_tran(40e-9)
    with pytest.raises(SessionError, match="stopped at"):
        session.check_reached(50e-9)


def test_deck_analysis_and_complex_vector(session):
    session.load(RC_DECK + ".ac dec 5 1e6 1e10\nv2 p 0 dc 0 ac 1\nr2 p q 1k\nc2 q 0 1p\n")
    session.run()
    freq = session.vector("frequency")
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    assert np.allclose(session.vector("v(q)"), 1 / np.sqrt(1 + (freq / corner) ** 2), rtol=1e-6)


def test_unknown_vector_and_command_raise(session):
    session.load(RC_DECK)
    session.op()
    with pytest.raises(SessionError, match="no such vector"):
        session.vector("v(nowhere)")
    with pytest.raises(SessionError, match="no such command"):
        session.command("frobnicate")


def test_deck_error_raises():
    # a deck error leaves ngspice unusable in its process: run it in its own
    script = textwrap.dedent(f"""
        from albpixelfront.session import Session, SessionError
        s = Session()
        try:
            s.load('''* bad\\nv1 a 0 1\\nx1 a b nosuch\\nr1 b 0 1k\\n''')
        except SessionError as err:
            print('load:', err)
        try:
            s.op()
        except SessionError as err:
            print('op:', err)
    """)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", script], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("load:") and "unknown subckt" in lines[0]
    assert lines[1].startswith("op:")


def test_transient_until_a_node_rises(session):
    session.load(RC_DECK)
    session.command("save v(b) v(a)")
    # b rises past 0.5 V about 0.7 ns after the 1 ns edge: the run ends there
    assert session.run_tran_until(20e-9, 0.1e-9, "v(b)", 0.5) is True
    time, b = session.vector("time"), session.vector("v(b)")
    assert 1.5e-9 < time[-1] < 2.5e-9 and b[-1] > 0.5 and np.all(b[:-1] <= 0.5)
    # the breakpoint is gone and the saves stay: the next run is whole, of a and b alone
    session.run_tran(20e-9, 0.1e-9)
    assert session.vector("time")[-1] == pytest.approx(20e-9)
    with pytest.raises(SessionError):
        session.vector("v(d)")
    # a level that the node never reaches runs to the end
    assert session.run_tran_until(20e-9, 0.1e-9, "v(b)", 1.5) is False
    assert session.vector("time")[-1] == pytest.approx(20e-9)
    status = " ".join(session.command("status"))
    assert "stop" not in status and "save" in status
    session.command("delete all")      # the other tests save every vector
