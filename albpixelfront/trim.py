"""Per-sample threshold trim."""

import argparse
import fcntl
import hashlib
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .session import Session, SessionError

Q_E = 1.602176634e-19
C_INJ = 4.8e-15                 # bench injection capacitor
ROOT = Path(__file__).resolve().parent.parent
CODES = 16
UNTRIMMED = 8                   # 1000: mid-scale
TARGET_E = 1000.0
Q_MAX_E = 2500.0
T_INJ = 10e-9                   # injection edge; every run starts at its operating point
# Largest time step of a hit. ngspice takes a transient's print step as its
# largest internal step when no other is given, so 0.3 ns held every quiet
# 90 ns run to 300 points; at 1 ns the firing runs are still set by the
# truncation error (about 130 points) and the quiet ones take about 100, and a
# sample's figures move by at most one bisection step (3 to 6 e-; CI speed, in
# docs/records/ci-speed.md). 2 ns moved the typical threshold by 6 e- for no gain.
HIT_STEP = 1e-9
# Of the gain run, whose figure integrates the injection current: 0.5 ns keeps
# that charge within 0.01 % of the 0.1 ns run's, 1 ns moved it by 1 %.
GAIN_STEP = 0.5e-9
QUIET_V = 0.1                   # VTHR over baseline in the gain run
VTHR_STEPS = 9                  # 0.5 to 1.5 times the target step: 2 e- resolution
CHECK_E = 50.0                  # bracket of the threshold check about the target
CHECK_STEPS = 4                 # 100 e / 16: 6 e- resolution
UNTRIMMED_NEAR_E = 150.0        # bracket about the DC estimate at mid-scale
UNTRIMMED_STEPS = 6             # 300 e / 64: 4.7 e- resolution
TRIMMED_NEAR_E = 100.0          # bracket about the estimate at the picked code
TRIMMED_STEPS = 6               # 200 e / 64: 3.1 e- resolution
NEAR_E = 400.0                  # fallback bracket about an estimate
NEAR_STEPS = 8                  # 800 e / 256: 3.1 e- resolution
BISECT_STEPS = 9                # 2500 e / 512: 4.9 e- resolution
SWEEP_SPAN = 0.06               # V beyond baseline and vthr: trim range and 3 sigma of offset
SWEEP_STEP = 2e-3
FINE_SPAN = 2.5e-3              # V around the coarse trip
FINE_STEP = 100e-6              # 0.03 LSB, enough to pick a code
PREDICTED_SPAN = 0.6            # LSB about a predicted trip
BASELINE_V = 1e-3               # CSA output held during a trip sweep
RANGE = [(0, 1.08), (0, 1.32), (70, 1.08), (70, 1.32)]   # ends of temperature and supply

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)


class TrimError(RuntimeError):
    """The trim flow cannot give a result for this sample."""


def spice_number(text):
    """Value of a SPICE number with optional scale suffix."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def deck_params(text):
    """Numeric .param values of a deck; expressions are skipped."""
    text = re.sub(r"\n\+", " ", text)
    params = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[6:]):
            try:
                params[name.lower()] = spice_number(value)
            except ValueError:
                pass
    return params


def strip_deck(text):
    """Circuit lines only: no includes, libraries, control blocks or .end."""
    kept, control = [], False
    for line in text.splitlines():
        word = line.strip().split(maxsplit=1)[0].lower() if line.strip() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word not in (".include", ".inc", ".lib", ".end"):
            kept.append(line)
    return "\n".join(kept)


def inline_includes(text, folder):
    """The bench with the project files that it includes read in, once each."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            path = (Path(folder) / words[1].strip("'\"")).resolve()
            try:
                lines.append(inline_includes(path.read_text(), path.parent))
            except OSError as err:
                raise TrimError(f"bench include {path}: {err.strerror}") from err
        else:
            lines.append(line)
    return "\n".join(lines)


def build_deck(header, netlist, channel_text, bench_text, title):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        strip_deck(channel_text),
        strip_deck(bench_text),
        ".end",
    ]) + "\n"


def typical_header(text):
    """The sample's header with the kit's mismatch sections swapped for the plain ones."""
    plain = re.sub(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    if re.search(r"(?im)^\.lib\s.*_mismatch\s*$", plain):
        raise TrimError("the header keeps a mismatch section")
    return plain


def drawn_channel(netlist_text):
    """True if the netlist holds the channel as a flat extraction, with no
    instance of its blocks inside."""
    match = re.search(r"(?ims)^\.subckt\s+channel\s.*?^\.ends", netlist_text)
    return bool(match) and not re.search(r"(?im)^x\S*\s.*\s(csa|krum|disc|tdac|bias)\s*$", match.group(0))


def flat_nodes(text):
    """Inner nets of the drawn channel by its flat extraction's names:
    xch.xkrum.kf of the schematic is xch.xkrum_kf there, as signoff renames
    them in the decks that it runs itself."""
    return re.sub(r"(?i)(?<![\w.])(xch\.)((?:x[\w\[\]]*\.)+)",
                  lambda match: match[1] + match[2].replace(".", "_"), text)


def code_bits(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(3, -1, -1)}


def thresholds_e(vthr, trips, gain_v_per_e):
    """Code thresholds in electrons from the DC trip points.

    A trip point is the VTHR at which OUT switches with the CSA at rest at
    its baseline B, so B - trip is the discriminator offset at that code,
    trim included: OUT fires when csaout - VTHR > B - trip. A hit of Q
    electrons lifts csaout to B + gain * Q, so at VTHR = vthr it fires for
    Q > (vthr - trip) / gain; the baseline cancels.
    """
    return (vthr - np.asarray(trips, dtype=float)) / gain_v_per_e


class Bench:
    """The trim bench in one session."""

    def __init__(self, session, vdd, tstop, deck=None):
        self.session = session
        self.deck = deck
        self.vdd = vdd
        self.tstop = tstop
        self.e_per_v = None
        self.baseline = None
        self.vthr = None
        self.runs = 0
        self.code = None
        self.waves = None
        self.driven = {}
        self.supply = {}
        self.celsius = None

    def vec(self, name):
        return self.session.vector(name)

    def set(self, code, qv, vthr):
        """Trim code, injection step and VTHR for the next analysis.

        A new code takes a reset, which re-reads the deck at 0.26 s a time;
        the injection and VTHR sources are then driven by alter, their deck
        waveforms at unit parameter scaled to the value.
        """
        if code != self.code:
            self.session.alter(**code_bits(code), qv=1.0, vthr=1.0, tinj=T_INJ, **self.supply)
            # a reset restores the deck's temperature, so the condition's goes after it
            if self.celsius is not None:
                self.session.command(f"option temp={self.celsius:g}")
            self.code, self.driven = code, {}
            if self.waves is None:
                self.waves = {source: self.wave(source) for source in ("vinj", "vthr_src")}
        self.drive("vinj", qv)
        self.drive("vthr_src", vthr)

    def wave(self, source):
        """DC value and PWL points (None without) of a source at unit parameter."""
        self.session.command(f"let wave_dc = @{source}[dc]")
        dc = float(self.vec("wave_dc")[0])
        try:
            self.session.command(f"let wave_pwl = @{source}[pwl]")
        except SessionError:
            return dc, None
        return dc, self.vec("wave_pwl")

    def drive(self, source, value):
        if self.driven.get(source) == value:
            return
        dc, points = self.waves[source]
        self.session.command(f"alter {source} dc = {value * dc:.12g}")
        if points is not None:
            scaled = points.copy()
            scaled[1::2] *= value
            self.session.command(f"alter @{source}[pwl] = [ "
                                 + " ".join(f"{x:.12g}" for x in scaled) + " ]")
        self.driven[source] = value

    def condition(self, celsius, supply):
        """Temperature and supply for every later analysis; the next one resets."""
        self.celsius, self.supply, self.vdd = celsius, {"vdd": supply}, supply
        self.code = None

    def operating_point(self, code, vthr):
        """Baseline at rest, and whether OUT is high there."""
        high = self.settle(code, vthr)
        self.baseline = float(self.vec("v(xch.csaout)")[0])
        return self.baseline, high

    def settle(self, code, vthr):
        """Operating point at this code and VTHR; True if OUT is high there.

        Where the bench's nodesets leave Newton short of a sample's operating
        point, every transient after it starts with gmin stepping (0.3 to
        0.8 s). The deck is then loaded again with a nodeset on every node at
        the solution, from which the next ones take a few iterations. The
        same seed gives the same draws, which the CSA output must show.
        """
        self.set(code, 0.0, vthr)
        notes = self.session.op()
        if self.deck is not None and any("stepping" in line for line in notes):
            values = []
            for line in self.session.command("print all"):
                name, _, value = line.partition(" = ")
                name = name.strip()
                if value and "#" not in name and not name.startswith(("@", "i(")):
                    values.append(f"v({name})={float(value):.12g}")
            csa = float(self.vec("v(xch.csaout)")[0])
            text = self.deck.rstrip()
            if not values or not text.lower().endswith(".end"):
                raise TrimError("no operating point to start the deck from")
            self.session.load(text[:-4] + ".nodeset " + " ".join(values) + "\n.end\n")
            self.code, self.waves, self.driven = None, None, {}
            self.set(code, 0.0, vthr)
            self.session.op()
            again = float(self.vec("v(xch.csaout)")[0])
            if abs(again - csa) > 1e-6:
                raise TrimError(f"the deck loaded again rests at {again:.6f} V, not {csa:.6f} V")
            progress(f"code {code}: deck loaded again from its operating point ({len(values)} nodes)")
        return bool(self.vec("v(out)")[0] > self.vdd / 2)

    def transient(self, code, qv, vthr, step=HIT_STEP, until_fired=False):
        """One hit from the proved operating point: time, OUT and CSA output.

        until_fired ends the run where OUT first passes VDD/2: whether the hit
        fires is then known, and the rest of a firing run (OUT's edges, the
        CSA's return) took about half its points (CI speed).
        """
        self.set(code, qv, vthr)
        if until_fired:
            self.session.run_tran_until(self.tstop, step, "v(out)", self.vdd / 2)
        else:
            self.session.run_tran(self.tstop, step)
        self.runs += 1
        time, out, csa = self.vec("time"), self.vec("v(out)"), self.vec("v(xch.csaout)")
        if abs(self.vec("v(vthr)")[-1] - vthr) > 1e-6:
            raise TrimError(f"VTHR reads {self.vec('v(vthr)')[-1]:g} V in a run set to {vthr:g} V")
        if out[0] > self.vdd / 2:
            raise TrimError(f"OUT is high at rest with code {code}, so no hit can be told apart")
        drift = abs(csa[0] - self.baseline)
        if not drift < BASELINE_V:
            raise TrimError(f"code {code}: a transient starts {drift * 1e3:.2f} mV off the "
                            "baseline, not at the operating point")
        return time, out, csa

    def gain(self, code):
        """CSA gain in V/e from one injection of about 1000 e.

        VTHR sits far over the peak, since a discriminator that fires kicks
        the CSA output up by several mV, which would read as gain.
        """
        qstep = TARGET_E * Q_E / C_INJ
        time, out, csa = self.transient(code, qstep, self.baseline + QUIET_V, GAIN_STEP)
        if measure.fired(time, out, self.vdd, 0.0, self.tstop):
            raise TrimError(f"OUT fired in the gain run, VTHR {QUIET_V * 1e3:.0f} mV over the baseline")
        current = self.vec("i(vinj)")
        electrons = abs(measure.integrate(time, current)) / Q_E
        if electrons < 0.1 * TARGET_E:
            raise TrimError(f"injected charge {electrons:.0f} e: vinj must be a step")
        if abs(electrons / TARGET_E - 1) > 0.3:
            progress(f"injected {electrons:.0f} e for a nominal {TARGET_E:.0f} e")
        self.e_per_v = electrons / qstep
        first = np.argmax(np.abs(current) > 0.01 * np.max(np.abs(current)))
        if first == 0:
            raise TrimError("injection starts at t = 0: no baseline before it")
        t_inj = time[first - 1]
        step = measure.peak_step(time, csa, (0.0, t_inj), (t_inj, self.tstop))
        gain = step / electrons
        if not gain > 0:
            raise TrimError(f"csaout step {step:g} V: a hit must lift csaout")
        return gain, electrons

    def fires(self, code, vthr, electrons):
        time, out, _ = self.transient(code, electrons / self.e_per_v, vthr, until_fired=True)
        if time[-1] < self.tstop * (1 - 1e-9):
            # ended where OUT passed VDD/2, which the full run would also have
            return True
        return measure.fired(time, out, self.vdd, 0.0, self.tstop)

    def threshold(self, code, vthr, estimate=None, near=NEAR_E, steps=NEAR_STEPS):
        """Threshold in true electrons by bisection on the injected charge.

        With an estimate the search starts in a bracket about it, and falls
        back to a wider one and then to the whole range where that does not hold.
        """
        if self.deck is not None:
            self.settle(code, vthr)
        known = {}

        def fires(electrons):
            # the bracket checks are asked again by the bisection
            if electrons not in known:
                known[electrons] = self.fires(code, vthr, electrons)
            return known[electrons]

        brackets = [(near, steps), (NEAR_E, NEAR_STEPS)] if estimate is not None else []
        for width, count in brackets:
            low, high = max(0.0, estimate - width), min(Q_MAX_E, estimate + width)
            if fires(high) and not fires(low):
                return measure.bisect_threshold(fires, low, high, count)
            progress(f"no bracket of {width:.0f} e about {estimate:.0f} e at code {code}")
        return measure.bisect_threshold(fires, 0.0, Q_MAX_E, BISECT_STEPS)

    def trip(self, code, predicted=None, span=None):
        """VTHR at which OUT switches at this code, CSA at baseline.

        A predicted trip is first looked for in one fine sweep about it; the
        whole window follows where OUT does not switch inside that sweep.
        """
        self.set(code, 0.0, self.vthr)
        # sweep down: OUT rises as in a hit, so any hysteresis acts the same
        if predicted is not None:
            self.session.dc("vthr_src", predicted + span, predicted - span, -FINE_STEP)
            out = self.vec("v(out)")
            if out[0] < self.vdd / 2 < out[-1]:
                self.at_baseline(code)
                return measure.trip_point(self.vec("v-sweep"), out, self.vdd, True)
            progress(f"code {code}: no trip within {span * 1e3:.1f} mV of {predicted:.4f} V")
        low = max(0.0, min(self.baseline, self.vthr) - SWEEP_SPAN)
        high = min(self.vdd, max(self.baseline, self.vthr) + SWEEP_SPAN)
        self.session.dc("vthr_src", high, low, -SWEEP_STEP)
        self.at_baseline(code)
        coarse = measure.trip_point(self.vec("v-sweep"), self.vec("v(out)"), self.vdd, True)
        self.session.dc("vthr_src", coarse + FINE_SPAN, coarse - FINE_SPAN, -FINE_STEP)
        self.at_baseline(code)
        return measure.trip_point(self.vec("v-sweep"), self.vec("v(out)"), self.vdd, True)

    def at_baseline(self, code):
        """A sweep must hold the CSA at its baseline, or its trip point is another circuit's."""
        drift = np.max(np.abs(self.vec("v(xch.csaout)") - self.baseline))
        if not drift < BASELINE_V:
            raise TrimError(f"code {code}: the CSA output left its baseline by {drift * 1e3:.2f} mV in a sweep")


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def global_threshold(bench, target=TARGET_E):
    """VTHR at which a hit of target electrons just fires at mid-scale.

    VTHR is bisected with a hit of exactly target electrons (true charge)
    between half and one and a half times that hit's CSA step over the
    baseline. The charge threshold at the VTHR found is then bisected as a
    check, and the DC trip point gives its excess over the DC estimate.
    Returns VTHR, that threshold and that excess.
    """
    baseline, high = bench.operating_point(UNTRIMMED, bench.vdd)
    if high:
        raise TrimError("OUT is high at rest with VTHR at the supply")
    gain, _ = bench.gain(UNTRIMMED)
    step = gain * target

    def quiet(vthr):
        return not bench.fires(UNTRIMMED, vthr, target)

    low, high = measure.bisect_bracket(quiet, baseline + 0.5 * step, baseline + 1.5 * step,
                                       VTHR_STEPS)
    bench.vthr = (low + high) / 2
    threshold = measure.bisect_threshold(lambda q: bench.fires(UNTRIMMED, bench.vthr, q),
                                         target - CHECK_E, target + CHECK_E, CHECK_STEPS)
    dc_estimate = float(thresholds_e(bench.vthr, bench.trip(UNTRIMMED), gain))
    return bench.vthr, threshold, threshold - dc_estimate


def measure_around(bench, trips, code, per_code_v):
    """Trip points of code and its neighbours, each swept about its prediction from code 8."""
    for near in (code - 1, code, code + 1):
        if 0 <= near < CODES and near not in trips:
            predicted = trips[UNTRIMMED] + (near - UNTRIMMED) * per_code_v
            trips[near] = bench.trip(near, predicted, PREDICTED_SPAN * abs(per_code_v))


def choose_code(bench, gain, dynamic, trips, target):
    """Code whose threshold is nearest target, from the trip points of a few codes.

    The top code gives the step per code; the codes about the predicted one
    are then measured until the nearest has both neighbours measured. While
    the threshold moves one way with the code, that one is the nearest of all
    16. Returns the code, the step in electrons and the step in volts.
    """
    def estimate(code):
        return float(thresholds_e(bench.vthr, trips[code], gain)) + dynamic

    top = CODES - 1
    trips[top] = bench.trip(top)
    per_code_v = (trips[top] - trips[UNTRIMMED]) / (top - UNTRIMMED)
    lsb_e = (estimate(top) - estimate(UNTRIMMED)) / (top - UNTRIMMED)
    if lsb_e == 0:
        raise TrimError("the threshold does not move with the code")
    code = int(np.clip(round(UNTRIMMED + (target - estimate(UNTRIMMED)) / lsb_e), 0, top))
    while True:
        measure_around(bench, trips, code, per_code_v)
        known = sorted(trips)
        best = known[measure.pick_code([estimate(c) for c in known], target)]
        if best == code:
            break
        code = best
    steps = np.diff([estimate(c) for c in known]) * np.sign(lsb_e)
    if np.any(steps <= 0):
        raise TrimError("code thresholds do not move one way with the code: "
                        + " ".join(f"{c}:{estimate(c):.0f}" for c in known))
    return code, abs(lsb_e), per_code_v


def trim(bench, vthr, target=TARGET_E, dynamic=0.0):
    """Figures of one sample, in print order.

    dynamic is the expected excess of a hit's threshold over its DC estimate
    at mid-scale. It centres the first search, and stands in for the
    sample's own where OUT is high at rest at mid-scale.
    """
    baseline, fires_at_rest = bench.operating_point(UNTRIMMED, vthr)
    bench.vthr = vthr
    progress(f"baseline {baseline:.4f} V, vthr {vthr:.4f} V")

    gain, electrons = bench.gain(UNTRIMMED)
    progress(f"gain {gain * 1e6:.3f} uV/e from {electrons:.0f} e")

    trips = {UNTRIMMED: bench.trip(UNTRIMMED)}

    def dc_estimate(code):
        return float(thresholds_e(vthr, trips[code], gain))

    if fires_at_rest:
        # no hit can find a threshold under zero; the DC estimate stands in
        untrimmed = dc_estimate(UNTRIMMED)
        progress(f"OUT is high at rest at mid-scale: untrimmed threshold {untrimmed:.1f} e "
                 "from the DC trip point")
    else:
        untrimmed = bench.threshold(UNTRIMMED, vthr, dc_estimate(UNTRIMMED) + dynamic,
                                    UNTRIMMED_NEAR_E, UNTRIMMED_STEPS)
        progress(f"untrimmed threshold {untrimmed:.1f} e (DC estimate {dc_estimate(UNTRIMMED):.1f} e)")
        # A hit fires later than the DC trip point says, since the CSA peak
        # is brief; the sample's own excess at mid-scale corrects every code.
        dynamic = untrimmed - dc_estimate(UNTRIMMED)

    code, lsb_e, per_code_v = choose_code(bench, gain, dynamic, trips, target)
    progress("code thresholds " + " ".join(f"{c}:{dc_estimate(c) + dynamic:.0f}" for c in sorted(trips)))
    trimmed = {code: bench.threshold(code, vthr, dc_estimate(code) + dynamic,
                                     TRIMMED_NEAR_E, TRIMMED_STEPS)}
    progress(f"code {code}: {trimmed[code]:.1f} e (estimate {dc_estimate(code) + dynamic:.1f} e)")

    # The excess grows with the threshold, so the one found at the picked
    # code, near the target, rechecks its neighbours.
    while True:
        best = min(trimmed, key=lambda c: (abs(trimmed[c] - target), c))
        excess = trimmed[best] - dc_estimate(best)
        measure_around(bench, trips, best, per_code_v)
        others = [c for c in (best - 1, best + 1) if c in trips and c not in trimmed
                  and abs(dc_estimate(c) + excess - target) < abs(trimmed[best] - target)]
        if not others:
            break
        near = min(others, key=lambda c: abs(dc_estimate(c) + excess - target))
        trimmed[near] = bench.threshold(near, vthr, dc_estimate(near) + excess,
                                        TRIMMED_NEAR_E, TRIMMED_STEPS)
        progress(f"code {near}: {trimmed[near]:.1f} e (estimate {dc_estimate(near) + excess:.1f} e)")

    return {
        "thr_untrimmed_e": untrimmed,
        "thr_trimmed_e": trimmed[best],
        "code": best,
        "gain_uv_per_e": gain * 1e6,
        "dynamic_offset_e": excess,
        "trim_lsb_e": lsb_e,
        "baseline_v": baseline,
        "vthr_v": vthr,
    }


def over_range(bench, code, vthr, estimate):
    """Thresholds of the trimmed code at the ends of the temperature and supply ranges.

    The sample keeps the code that trim picked and the global VTHR, as the
    chip would; only its temperature and supply move.
    """
    found = {}
    for celsius, supply in RANGE:
        bench.condition(celsius, supply)
        _, high = bench.operating_point(code, vthr)
        if abs(bench.vec("v(vdd)")[0] - supply) > 1e-6:
            raise TrimError(f"the supply reads {bench.vec('v(vdd)')[0]:g} V, not {supply:g} V")
        if high:
            raise TrimError(f"OUT is high at rest at {celsius} C, {supply:g} V")
        name = f"thr_{celsius}c_{int(round(supply * 100)) // 100}v{int(round(supply * 100)) % 100:02d}_e"
        found[name] = bench.threshold(code, vthr, estimate)
        progress(f"code {code} at {celsius} C, {supply:g} V: {found[name]:.1f} e")
    return found


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def read_input(path, what):
    """Path and text of a file that a command bench needs."""
    path = Path(path).resolve()
    try:
        text = path.read_text()
    except OSError as err:
        raise TrimError(f"{what} {path}: {err.strerror}") from err
    if not text.strip():
        raise TrimError(f"{what} {path} is empty")
    return path, text


def typical_key(header_text, netlist_text, channel_text, bench_text, vdd, target):
    """What the typical circuit's VTHR search depends on. The header's seed is
    left out: the typical header draws nothing, and every sample of a run found
    the same VTHR and threshold with its own seed (CI speed)."""
    header = re.sub(r"(?i)\bseed\s*=\s*\S+", "", typical_header(header_text))
    header = re.sub(r"(?m)^\*.*$", "", header)    # its title names the sample
    text = "\0".join([header, netlist_text, channel_text, bench_text, repr(vdd), repr(target),
                      repr((HIT_STEP, GAIN_STEP, VTHR_STEPS, CHECK_E, CHECK_STEPS))])
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def shared_typical(folder, key, search):
    """VTHR, threshold and excess of the typical circuit, searched once for all
    the samples of a run.

    Every sample of a run used to search the same typical circuit for the same
    VTHR (18 transients, a sixth of a sample's time). The first sample to get
    here searches and writes typical-KEY.json beside the samples' folders, under
    a lock that the others wait on; they read it. KEY hashes all that the
    search depends on, and signoff empties the run's folder first, so no other
    circuit's or run's result is read.
    """
    path = Path(folder) / f"typical-{key}.json"
    with open(Path(folder) / f"typical-{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if path.exists():
                found = json.loads(path.read_text())
                progress(f"vthr {found['vthr']:.5f} V from the typical circuit, searched once for "
                         f"the run by {found['by']}: threshold {found['threshold']:.1f} e at mid-scale, "
                         f"{found['dynamic']:.1f} e over its DC estimate")
                return found["vthr"], found["threshold"], found["dynamic"]
            vthr, threshold, dynamic = search()
            text = json.dumps({"vthr": vthr, "threshold": threshold, "dynamic": dynamic,
                               "by": os.environ.get("SIGNOFF_DIR", "?")})
            partial = path.with_suffix(".part")
            partial.write_text(text + "\n")
            partial.replace(path)
            return vthr, threshold, dynamic
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def run(args):
    header, header_text = read_input(environment("SIGNOFF_HEADER"), "header")
    netlist, netlist_text = read_input(environment("SIGNOFF_NETLIST"), "netlist")
    _, channel_text = read_input(args.channel, "channel")
    _, bench_text = read_input(args.bench, "bench")
    # the drawn channel, once a cell, comes with the netlist
    if re.search(r"(?im)^\.subckt\s+channel\s", netlist_text):
        channel_text = ""
    flat = drawn_channel(netlist_text)
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)

    vdd = deck_params(header_text).get("vdd")
    if os.environ.get("SIGNOFF_VDD"):
        given = spice_number(os.environ["SIGNOFF_VDD"])
        if vdd is not None and abs(given - vdd) > 1e-6:
            raise TrimError(f"SIGNOFF_VDD {given:g} V but the header says {vdd:g} V")
        vdd = given
    if vdd is None:
        raise TrimError("no supply: set SIGNOFF_VDD or .param vdd in the header")

    bench_text = inline_includes(bench_text, Path(args.bench).resolve().parent)
    if flat:
        bench_text = flat_nodes(bench_text)
    params = deck_params(bench_text)
    tstop = params.get("tstop")
    if tstop is None:
        raise TrimError("the bench needs a numeric .param tstop")

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "?")
    deck = build_deck(header, netlist, channel_text, bench_text,
                      f"albpixelfront trim, corner {corner}, seed {seed}")
    (folder / "trim.sp").write_text(deck)
    progress(f"corner {corner}, seed {seed}, vdd {vdd:g} V")

    with Session(log=folder / "trim.log") as session:
        vthr, typical, dynamic = args.vthr, {}, 0.0
        if vthr is None:
            # one VTHR for every sample: 1000 e- at mid-scale in the typical circuit
            path = folder / "header_typical.spice"
            path.write_text(typical_header(header_text))

            def search():
                session.load(build_deck(path, netlist, channel_text, bench_text,
                                        f"albpixelfront trim, corner {corner}, typical"))
                bench = Bench(session, vdd, tstop)
                found = global_threshold(bench, args.target)
                progress(f"vthr {found[0]:.5f} V from the typical circuit: threshold {found[1]:.1f} e "
                         f"at mid-scale, {found[2]:.1f} e over its DC estimate ({bench.runs} transients)")
                return found

            key = typical_key(header_text, netlist_text, channel_text, bench_text, vdd, args.target)
            vthr, threshold, dynamic = shared_typical(folder.parent, key, search)
            typical = {"thr_typical_e": threshold}
        session.load(deck)
        bench = Bench(session, vdd, tstop, deck)
        figures = trim(bench, vthr, args.target, dynamic)
        figures.update(over_range(bench, figures["code"], vthr, figures["thr_trimmed_e"]))
        progress(f"{bench.runs} transients in the sample")
        return {**figures, **typical}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m albpixelfront.trim",
        description="Trim one mismatch sample; figures on stdout as 'name = number'.")
    parser.add_argument("--vthr", type=spice_number,
                        help="threshold voltage in V (default: the one that puts a 1000 e- hit "
                             "at the firing edge at mid-scale in the typical circuit)")
    parser.add_argument("--target", type=float, default=TARGET_E,
                        help="trimmed threshold target in electrons")
    parser.add_argument("--channel", type=Path, default=ROOT / "spice" / "channel.spice")
    parser.add_argument("--bench", type=Path, default=ROOT / "benches" / "trim_circuit.sp")
    args = parser.parse_args(argv)
    try:
        figures = run(args)
    except (TrimError, SessionError, measure.MeasureError, ValueError, OSError) as err:
        print(f"trim: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
