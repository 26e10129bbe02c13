"""Threshold spread by matched group."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .session import Session, SessionError
from .trim import (Bench, TrimError, build_deck, code_bits, deck_params, environment, inline_includes,
                   read_input)

ROOT = Path(__file__).resolve().parent.parent
UNTRIMMED = 8
SPAN_V = 0.08                   # coarse sweep about the baseline
COARSE_V = 1e-3
FINE_SPAN_V = 1.5e-3
FINE_V = 20e-6                  # 1 e- at the amplifier's gain
MOS = re.compile(r"^(x\w+)\s.*\bsg13_lv_[np]mos\b", re.IGNORECASE)

# matched groups, as (block, instance prefixes)
GROUPS = {
    "krum_followers": ("krum", ["xfa", "xfb"]),
    "krum_integrator_pair": ("krum", ["xia", "xib"]),
    "krum_integrator_mirror": ("krum", ["xla", "xlb"]),
    "krum_return_pair": ("krum", ["xma", "xmb", "xtail"]),
    "disc_input_pair": ("disc", ["xm1a", "xm1b", "xm2a", "xm2b"]),
    "disc_load": ("disc", ["xm3", "xm4"]),
    "disc_tail_and_gain": ("disc", ["xmt1", "xmt2", "xmt3", "xm5", "xm6"]),
    "dac_units": ("tdac", ["xu", "xd"]),
    "csa": ("csa", ["xm"]),
    "bias": ("bias", ["x"]),
}


def keep_only(netlist, block, prefixes):
    """The netlist with the kit's mismatch switched off on every MOS but the group's."""
    lines, current = [], None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        elif words and words[0].lower() == ".ends":
            current = None
        match = MOS.match(line.strip())
        if match:
            name = match.group(1).lower()
            mine = current == block and any(name.startswith(p) for p in prefixes)
            if not mine:
                line = line.rstrip() + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def trip(session, vdd, baseline):
    """VTHR at which OUT switches at mid-scale with the CSA at rest, swept down from idle."""
    session.alter(**code_bits(UNTRIMMED), qv=0.0)
    session.dc("vthr_src", baseline + SPAN_V, baseline - SPAN_V, -COARSE_V)
    coarse = measure.trip_point(session.vector("v-sweep"), session.vector("v(out)"), vdd, True)
    session.dc("vthr_src", coarse + FINE_SPAN_V, coarse - FINE_SPAN_V, -FINE_V)
    drift = np.max(np.abs(session.vector("v(xch.csaout)") - baseline))
    if not drift < 1e-3:
        raise TrimError(f"the CSA output left its baseline by {drift * 1e3:.2f} mV in a sweep")
    return measure.trip_point(session.vector("v-sweep"), session.vector("v(out)"), vdd, True)


def main():
    try:
        header, _ = read_input(environment("SIGNOFF_HEADER"), "header")
        _, netlist = read_input(environment("SIGNOFF_NETLIST"), "netlist")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        channel = (ROOT / "spice" / "channel.spice").read_text()
        bench_path = ROOT / "benches" / "trim_circuit.sp"
        bench = inline_includes(bench_path.read_text(), bench_path.parent)
        figures = {}
        with Session(log=folder / "spread.log") as session:
            for group, (block, prefixes) in GROUPS.items():
                path = folder / f"cells_{group}.spice"
                path.write_text(keep_only(netlist, block, prefixes))
                session.load(build_deck(header, path, channel, bench, f"albpixelfront spread, {group}"))
                session.alter(**code_bits(UNTRIMMED), qv=0.0)
                session.op()
                baseline = float(session.vector("v(xch.csaout)")[0])
                figures[f"trip_{group}_mv"] = trip(session, vdd, baseline) * 1e3
                print(f"spread: {group}: trip {figures[f'trip_{group}_mv']:.3f} mV", file=sys.stderr, flush=True)

            # gain of the circuit without mismatch, to turn millivolts into electrons
            path = folder / "cells_none.spice"
            path.write_text(keep_only(netlist, "", []))
            session.load(build_deck(header, path, channel, bench, "albpixelfront spread, no mismatch"))
            typical = Bench(session, vdd, deck_params(bench)["tstop"])
            # VTHR at the supply keeps OUT low at rest
            typical.operating_point(UNTRIMMED, vdd)
            gain, _ = typical.gain(UNTRIMMED)
            figures["gain_uv_per_e"] = gain * 1e6
    except (TrimError, SessionError, measure.MeasureError, ValueError, OSError) as error:
        print(f"spread: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
