"""Model bench: block runs, fitted parameters, model against transistors."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .session import SessionError, osdi_files
from .trim import TrimError, drawn_channel, environment, flat_nodes, read_input, spice_number

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CHECK_E = 10000.0                       # the hit of the model_tot row
HIT_TINJ = 100.5e-9                     # injection edge of the hits, mid-edge
CAL_TINJ = 10.5e-9                      # of the calibration pulse
CAL_QV = 0.0333                         # its injection step, V
FIRE_SLOPES = [0.5e6, 2e6, 8e6, 30e6]   # V/s, the disc deck's pulses
RELEASE_SLOPES = [0.1e6, 0.3e6, 1e6, 3e6]
SMALL_STEP, LARGE_STEP = 15e-3, 150e-3  # the return deck's steps of OUT
NOISE_BAND = (1e3, 3e8)                 # fit band of the input noise densities
NOMINAL_C_IN = 100e-15                  # sensor 80, injection 4.8, Cf 5, gate and wiring
FALL_FIT = (0.8, 0.3)                   # share of the peak over which the fall is linear


class BenchError(RuntimeError):
    """A block run failed, or its output cannot be read."""


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


class Runner:
    """Block decks on the corner's header and netlist, one ngspice each."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        netlist_text = netlist.read_text()
        channel = (ROOT / "spice" / "channel.spice").read_text()
        # the netlist brings the blocks, and the drawn channel once it is a cell
        self.channel = "" if re.search(r"(?im)^\.subckt\s+channel\s", netlist_text) \
            else self._circuit_lines(channel)
        self.flat = drawn_channel(netlist_text)
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {path}" for path in osdi_files()]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    @staticmethod
    def _circuit_lines(text):
        return "\n".join(line for line in text.splitlines()[1:]
                         if not re.match(r"(?i)\s*\.(include|inc|end)\b", line))

    def _inline(self, path):
        lines = []
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() in (".include", ".inc"):
                target = (path.parent / words[1].strip("'\"")).resolve()
                # the blocks and the channel come from the netlist
                if target.parent != ROOT / "spice":
                    lines.append(self._inline(target))
            elif words and words[0].lower() == ".end":
                continue
            else:
                lines.append(line)
        return "\n".join(lines)

    def run(self, name, deck, sets=None, uses_channel=True):
        """Run benches/DECK with control variables set; its printed figures."""
        text = self._inline(BENCHES / deck)
        title, _, body = text.partition("\n")
        for variable, value in (sets or {}).items():
            body, count = re.subn(rf"(?m)^set {variable} = .*$", f"set {variable} = {value}", body)
            if count != 1:
                raise BenchError(f"{deck} has no line 'set {variable} = ...'")
        if self.flat:
            body = flat_nodes(body)
        deck_text = "\n".join([title, f".include {self.header}", f".include {self.netlist}",
                               self.channel if uses_channel else "", body, ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(deck_text)
        progress(f"{name}: ngspice {path.name}")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {name}.log)")
        # a failed measure keeps no value and stops the figures that use it
        bad = [line for line in (result.stdout + result.stderr).splitlines()
               if re.search(r"\bError\b|error:|[Tt]imestep too small|aborted|\bfailed!", line)]
        if bad:
            raise BenchError(f"{name}: {bad[0].strip()}")
        figures = {}
        for line in result.stdout.splitlines():
            match = re.match(r"\s*(?:\w+\.)?(\w+)\s+=\s+([-+0-9.eE]+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures

    def table(self, name, columns):
        return measure.read_table(self.folder / name, columns)


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def fit_rise(pulse_table, electrons, partial):
    """Gain and rise time of the model's amplifier from the 1000 e- pulse:
    peak and the time to half the peak match the transistors'."""
    time, csa = pulse_table[:, 0], pulse_table[:, 1]
    before = time < CAL_TINJ - 1e-9
    if not np.any(before):
        raise BenchError("the calibration pulse has no baseline before its injection")
    base = float(np.mean(csa[before]))
    after = time > CAL_TINJ
    peak_index = int(np.argmax(csa * after))
    peak = float(csa[peak_index] - base)
    if not peak > 0:
        raise BenchError("the calibration pulse does not rise")
    half = measure.crossing(time, csa - base, peak / 2, True, CAL_TINJ - 1e-9) - CAL_TINJ
    gain, rise = peak / electrons, half / math.log(2)
    for _ in range(8):
        trial = model.Parameters.from_dict({**partial, "gain": gain, "rise": rise})
        t, v = model.pulse(trial, electrons, model.LEAK_FIT[1], to_peak=True)
        model_peak = float(np.max(v))
        model_half = measure.crossing(t, v, model_peak / 2, True)
        gain *= peak / model_peak
        rise *= half / model_half
    return gain, rise, peak / electrons


def fit_noise(ac_table, noise_table, electrons, gain_meas):
    """Densities at IN from the output noise over the transimpedance:
    i^2 = i_n^2 + (w C)^2 (e_w^2 + K_f/f), by least squares in the fit band."""
    frequency, transfer = ac_table[:, 0], ac_table[:, 1]
    noise_frequency, output = noise_table[:, 0], noise_table[:, 1]
    if frequency.shape != noise_frequency.shape or np.max(np.abs(frequency / noise_frequency - 1)) > 1e-6:
        raise BenchError("the transfer and the noise are on other frequencies")
    injection = electrons * model.Q_E / CAL_QV              # F, from the calibration
    omega = 2 * np.pi * frequency
    transimpedance = transfer / (omega * injection)
    current = (output / transimpedance) ** 2

    # corner of the compensation's high-pass: |Z| at 1/sqrt(2) of its top, below it
    top = int(np.argmax(transimpedance))
    low_side = transimpedance[:top + 1] < transimpedance[top] / math.sqrt(2)
    if not np.any(low_side):
        raise BenchError("the transimpedance has no high-pass corner above the lowest frequency")
    last = int(np.nonzero(low_side)[0][-1])
    corner = float(np.exp(np.interp(math.log(transimpedance[top] / math.sqrt(2)),
                                    np.log(transimpedance[last:last + 2]), np.log(frequency[last:last + 2]))))
    band = (frequency >= max(NOISE_BAND[0], 10 * corner)) & (frequency <= NOISE_BAND[1])
    basis = np.stack([np.ones(band.sum()), omega[band] ** 2, omega[band] ** 2 / frequency[band]], axis=1)
    weight = 1 / current[band]
    solution = nonnegative_fit(basis * weight[:, None], current[band] * weight)
    c2 = NOMINAL_C_IN ** 2
    enc = math.sqrt(measure.integrate(noise_frequency, output ** 2)) / gain_meas
    return solution[0], solution[1] / c2, solution[2] / c2, corner, enc


def nonnegative_fit(basis, target):
    """Least squares with every coefficient at least zero: the best of the
    fits on each subset of the columns whose coefficients all come out so."""
    # columns of unit norm: the terms differ by twenty decades
    scale = np.linalg.norm(basis, axis=0)
    basis = basis / scale
    columns = basis.shape[1]
    best, best_residual = None, math.inf
    for mask in range(1, 2 ** columns):
        chosen = [column for column in range(columns) if mask >> column & 1]
        part, *_ = np.linalg.lstsq(basis[:, chosen], target, rcond=None)
        if np.any(part < 0):
            continue
        solution = np.zeros(columns)
        solution[chosen] = part
        residual = float(np.sum((basis @ solution - target) ** 2))
        if residual < best_residual:
            best, best_residual = solution, residual
    if best is None:
        raise BenchError("no fit of the noise densities with positive terms")
    return best / scale


def fall_return(wave, gain):
    """Return current from the transistors' amplifier fall after the hit:
    the slope of its linear part over the gain, in A."""
    time, csa = wave[:, 0], wave[:, 1]
    base = float(np.mean(csa[time < HIT_TINJ - 1e-9]))
    top = int(np.argmax(csa))
    peak = csa[top] - base
    fall = (np.arange(csa.size) > top) & (csa - base <= FALL_FIT[0] * peak) & (csa - base >= FALL_FIT[1] * peak)
    if fall.sum() < 10:
        raise BenchError("the hit's fall has too few points for a slope")
    slope = np.polyfit(time[fall], csa[fall], 1)[0]
    return -slope / gain * model.Q_E


def undershoot(wave, vdd):
    """Deepest dip of the amplifier output under its baseline after OUT falls, in V."""
    time, csa, out = wave[:, 0], wave[:, 1], wave[:, 3]
    base = float(np.mean(csa[time < HIT_TINJ - 1e-9]))
    falls = np.nonzero((out[:-1] > vdd / 2) & (out[1:] <= vdd / 2))[0]
    if falls.size == 0:
        raise BenchError("OUT never falls in the hit")
    after = time > time[falls[-1]]
    return max(0.0, base - float(np.min(csa[after])))


def run(args):
    header, header_text = read_input(environment("SIGNOFF_HEADER"), "header")
    netlist, _ = read_input(environment("SIGNOFF_NETLIST"), "netlist")
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header_text)
    vdd = spice_number(os.environ.get("SIGNOFF_VDD") or (match.group(1) if match else ""))
    progress(f"corner {corner}, vdd {vdd:g} V")
    runner = Runner(folder, header, netlist)

    # amplifier: gain, rise, baselines and noise
    amp = runner.run("amp", "model_amp.sp")
    electrons, amp_ok, in_10n, base_10n, in_0n, base_0n = need(
        amp, ["electrons", "amp_ok", "in_10n", "base_10n", "in_0n", "base_0n"], "model_amp.sp")
    if amp_ok != 1:
        raise BenchError("the amplifier run failed its operating-point or calibration check")

    # discriminator: offset, trim step and delays at the amplifier's 1000 e- level
    pulse_table = runner.table("model_amp_pulse.txt", 4)
    step1000 = (float(np.max(pulse_table[:, 1])) - float(np.mean(pulse_table[pulse_table[:, 0] < CAL_TINJ - 1e-9, 1]))) \
        * 1000 / electrons
    disc = runner.run("disc", "model_disc.sp", {"vthr_s": f"{base_10n + step1000:.6f}"}, uses_channel=False)
    names = ["offset_mv", "trim_step_mv", "disc_ok"] + [f"fire{i}_ns" for i in range(1, 5)] \
        + [f"release{i}_ns" for i in range(1, 5)]
    values = dict(zip(names, need(disc, names, "model_disc.sp")))
    if values["disc_ok"] != 1:
        raise BenchError("the discriminator run stopped short or OUT stayed high")

    # Krummenacher return at both leakages
    returns = {}
    for leak, vin in ((0.0, in_0n), (10e-9, in_10n)):
        result = runner.run(f"return_{leak * 1e9:.0f}n", "model_return.sp",
                            {"vin_s": f"{vin:.6f}", "ileak_s": f"{leak:g}"}, uses_channel=False)
        names = ["return_ok", "return_small_na", "return_large_na", "lag_ns", "ik_na", "ib_ref_na"]
        got = dict(zip(names, need(result, names, "model_return.sp")))
        if got["return_ok"] != 1:
            raise BenchError(f"the return run at {leak * 1e9:g} nA failed its balance or hold check")
        if not 0 < got["return_small_na"] < got["return_large_na"]:
            raise BenchError(f"return at {leak * 1e9:g} nA: small step {got['return_small_na']:.2f} nA "
                             f"against large {got['return_large_na']:.2f} nA")
        # Ma's share of the tail at rest sets the return's shape
        if not 0 < got["ib_ref_na"] < got["ik_na"]:
            raise BenchError(f"return at {leak * 1e9:g} nA: Mb's replica carries {got['ib_ref_na']:.2f} nA "
                             f"of a {got['ik_na']:.2f} nA tail")
        got["ratio"] = (got["ik_na"] - got["ib_ref_na"]) / got["ib_ref_na"]
        got["width"], got["full_na"] = model.width_from_steps(SMALL_STEP, LARGE_STEP, got["return_small_na"],
                                                              got["return_large_na"], got["ratio"])
        returns[leak] = got

    partial = {
        "corner": corner, "vdd": vdd, "gain": 1.0, "rise": 1.0,
        "baseline": [base_0n, base_10n],
        "return_current": [returns[0.0]["full_na"] * 1e-9, returns[10e-9]["full_na"] * 1e-9],
        "linear_range": [returns[0.0]["width"], returns[10e-9]["width"]],
        "pair_ratio": returns[10e-9]["ratio"],
        "return_lag": returns[10e-9]["lag_ns"] * 1e-9, "compensation_corner": 1.0,
        "offset": values["offset_mv"] * 1e-3, "trim_step": values["trim_step_mv"] * 1e-3,
        "fire_slope": FIRE_SLOPES, "fire_delay": [values[f"fire{i}_ns"] * 1e-9 for i in range(1, 5)],
        "release_slope": RELEASE_SLOPES,
        "release_delay": [values[f"release{i}_ns"] * 1e-9 for i in range(1, 5)],
        "vthr": 0.0, "parallel_density": 0.0, "series_white": 0.0, "series_flicker": 0.0,
        "input_capacitance": NOMINAL_C_IN,
    }
    gain, rise, gain_meas = fit_rise(pulse_table, electrons, partial)
    parallel, white, flicker, high_pass, enc_transistors = fit_noise(
        runner.table("model_amp_ac.txt", 2), runner.table("model_amp_noise.txt", 2), electrons, gain_meas)
    vthr = base_10n + step1000 - partial["offset"]
    parameters = model.Parameters.from_dict({
        **partial, "gain": gain, "rise": rise, "vthr": vthr, "parallel_density": parallel,
        "compensation_corner": high_pass,
        "series_white": white, "series_flicker": flicker})
    (folder / "model_parameters.json").write_text(json.dumps({corner: vars(parameters)}, indent=1) + "\n")

    # transistors: the channel's hit at the same VTHR
    hit = runner.run("hit", "model_hit.sp", {"vthr_s": f"{vthr:.6f}", "kilo_e_s": f"{CHECK_E / 1000:g}"})
    hit_ok, = need(hit, ["hit_ok"], "model_hit.sp")
    if hit_ok != 1:
        raise BenchError("the transistors' hit failed its checks: no pulse at OUT, or OUT stuck")
    tot_transistors = need(hit, ["tot_ns"], "model_hit.sp")[0] * 1e-9
    dark = runner.run("hit_dark", "model_hit.sp", {"vthr_s": f"{vthr:.6f}", "kilo_e_s": f"{CHECK_E / 1000:g}",
                                                   "ileak_s": "0", "wave_s": "model_hit_dark_wave.txt"})
    if need(dark, ["hit_ok"], "model_hit.sp")[0] != 1:
        raise BenchError("the transistors' hit without leakage failed its checks: no pulse at OUT, or OUT stuck")
    tot_transistors_dark = need(dark, ["tot_ns"], "model_hit.sp")[0] * 1e-9
    wave = runner.table("model_hit_wave.txt", 4)
    return_fit = fall_return(wave, gain)
    dip = undershoot(wave, vdd)

    # model figures
    tot_model = model.time_over_threshold(parameters, CHECK_E, 10e-9)
    tot_dark = model.time_over_threshold(parameters, CHECK_E, 0.0)
    fire = model.fire_time(parameters, 2 * model.threshold(parameters, 10e-9), 10e-9)
    if tot_model is None or tot_dark is None or fire is None:
        raise BenchError("the model does not fire on a hit over its threshold")
    ideal = (returns[10e-9]["ik_na"] - returns[10e-9]["ib_ref_na"]) * 1e-9
    figures = {
        "tot_model_ns": tot_model * 1e9,
        "tot_transistor_ns": tot_transistors * 1e9,
        "tot_error_pct": abs(tot_model - tot_transistors) / tot_transistors * 100,
        "tot_nonlinearity_pct": model.nonlinearity(parameters),
        "leak_shift_pct": abs(tot_dark - tot_model) / tot_model * 100,
        "leak_shift_transistor_pct": abs(tot_transistors_dark - tot_transistors) / tot_transistors * 100,
        # signed shifts: a model that moves the other way is as far off as the sum
        "leak_shift_error_pts": abs((tot_dark - tot_model) / tot_model
                                    - (tot_transistors_dark - tot_transistors) / tot_transistors) * 100,
        "t_fire_ns": fire * 1e9,
        "gain_uv_per_e": gain * 1e6,
        "rise_ns": rise * 1e9,
        "return_na": parameters.return_current[1] * 1e9,
        "return_fit_na": return_fit * 1e9,
        "return_ideal_na": ideal * 1e9,
        "return_ratio": parameters.return_current[1] / ideal,
        "return_fit_ratio": return_fit / ideal,
        "linear_range_mv": parameters.linear_range[1] * 1e3,
        "pair_ratio": parameters.pair_ratio,
        "return_lag_ns": parameters.return_lag * 1e9,
        "offset_mv": values["offset_mv"],
        "threshold_e": model.threshold(parameters, 10e-9),
        "enc_model_e": model.noise(parameters, 10e-9),
        "enc_transistor_e": enc_transistors,
        "undershoot_e": dip / gain_meas,
        "fire_delay_ns": values["fire4_ns"],
        "release_delay_ns": values["release2_ns"],
    }
    return figures


def collect(target, folders, run_name):
    """Gather the parameters that the bench wrote at each corner into one file."""
    corners = {}
    for folder in folders:
        paths = sorted(Path(folder).glob("spec/model/*/model_parameters.json"))
        if not paths:
            raise BenchError(f"{folder}: no spec/model/CORNER/model_parameters.json")
        for path in paths:
            try:
                data = json.loads(path.read_text())
            except (OSError, json.JSONDecodeError) as err:
                raise BenchError(f"{path}: unreadable: {err}") from err
            for corner, values in data.items():
                model.Parameters.from_dict(values)
                if corner in corners:
                    raise BenchError(f"corner {corner} comes twice")
                corners[corner] = values
    text = json.dumps({
        "generated": "by make model-parameters (python3 -m albpixelfront.model_bench --collect); "
                     "do not edit by hand",
        "run": run_name,
        "corners": corners,
    }, indent=1)
    Path(target).write_text(text + "\n")
    progress(f"wrote {target}: {', '.join(sorted(corners))}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m albpixelfront.model_bench",
        description="Fit the model at the corner from block runs and compare it with the "
                    "transistors; figures on stdout as 'name = number'.")
    parser.add_argument("--collect", nargs="+", metavar=("TARGET", "FOLDER"),
                        help="write TARGET from the runs of signoff sim in each FOLDER")
    parser.add_argument("--run", default="", help="with --collect: the run that made them")
    args = parser.parse_args(argv)
    if args.collect:
        try:
            if len(args.collect) < 2:
                raise BenchError("--collect needs a target and at least one folder")
            collect(args.collect[0], args.collect[1:], args.run)
        except (BenchError, model.ModelError, OSError) as err:
            print(f"model: error: {err}", file=sys.stderr)
            return 1
        return 0
    try:
        figures = run(None)
    except (BenchError, TrimError, SessionError, measure.MeasureError, model.ModelError, ValueError,
            OSError) as err:
        print(f"model: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
