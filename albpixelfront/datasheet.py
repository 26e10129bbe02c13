"""Datasheet of the channel from its own sign-off runs."""

import argparse
import csv
import json
import math
import os
import re
import resource
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model
from .headroom import revision
from .records import RecordError, load
from .results import ResultsError, read_values
from .trim import deck_params

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/albpixelfront.toml")
RUNS = Path("build/datasheet")
DOC = Path("docs/datasheet.md")
PLOTS = Path("docs/datasheet")
LAYOUT = Path("docs/layout-channel.png")
GDS = Path("build/gds/channel.gds")
CHANNEL = Path("spice/channel.spice")
FIXTURE = Path("benches/fixture.spice")
OWN_BENCHES = {"pulses": "benches/pulses.sp", "tot_charge": "benches/tot_charge.sp"}
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
PULSE_E = (1000, 2000, 5000, 10000, 20000)
TOT_E = (2000, 3000, 5000, 7000, 10000, 14000, 20000)
LEAK = 10e-9                    # fixture's sensor leakage, every hit of the datasheet
CODE = 8                        # fixture's trim code, mid-scale
INJECTION = 100e-9              # fixture's injection edge
CONDITIONS = [                  # trim bench's figures: 27 C and 1.2 V first
    ("thr_trimmed_e", "27 C, 1.2 V"),
    ("thr_0c_1v08_e", "0 C, 1.08 V"),
    ("thr_0c_1v32_e", "0 C, 1.32 V"),
    ("thr_70c_1v08_e", "70 C, 1.08 V"),
    ("thr_70c_1v32_e", "70 C, 1.32 V"),
]
SAMPLE_FIGURES = ("thr_untrimmed_e", *(name for name, _ in CONDITIONS), "code")
WIDTH_IN, DPI = 6.4, 100        # 640 px wide plots
LARGEST_PNG = 60_000            # bytes
PEAK_AGREE = 0.02               # printed peak against the waveform's
VTHR_AGREE = 1e-4               # V, the two runs' threshold searches
DNL_AGREE = 1e-6                # printed DNL against the trips', in LSB
PINS = {
    "IN": "Sensor input (bump): the sensor's electrons, and its DC leakage, which the return sinks.",
    "OUT": "Discriminator output, CMOS to VDD. High while the amplifier output is over the threshold: "
           "its width is the time over threshold.",
    "VDD": "Supply.",
    "VSS": "Ground.",
    "IREF": "Bias reference current into the pin; every block is biased from it.",
    "VREF": "Reference voltage of the leakage compensation; sets the amplifier's baseline.",
    "VTHR": "Global threshold voltage, compared with the amplifier output; common to all pixels.",
    "T3": "Trim code, bit 3 (MSB). Code 8 (T3 high) is mid-scale.",
    "T2": "Trim code, bit 2.",
    "T1": "Trim code, bit 1.",
    "T0": "Trim code, bit 0 (LSB).",
}


class DatasheetError(RuntimeError):
    """A run the datasheet needs failed, or a figure of it is missing or unreadable."""


def progress(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Run:
    """One signoff sim of the datasheet, in its own folder under the runs folder."""

    name: str
    benches: tuple
    corners: tuple
    samples: int = 0            # None: the configuration's samples
    own: bool = False           # a bench of the datasheet, not yet in the configuration
    heavy: bool = False         # runs beside the others, on several cores

    def command(self, signoff, config, own_config, folder, cores):
        words = [signoff, "sim", str(own_config if self.own else config), *self.benches,
                 "--corner", ",".join(self.corners)]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        return words + ["-j", str(cores if self.heavy else 1), "--out", str(folder / self.name)]


PLAN = (
    Run("trim", ("trim",), ("tt",), samples=None, heavy=True),
    Run("pulses", ("pulses",), ("tt",), own=True),
    Run("tot_charge", ("tot_charge",), ("tt",), own=True),
    Run("dac", ("dac",), ("tt",)),
    Run("noise", ("noise",), CORNERS),
)


# --- reading the runs -------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*)$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?:\s|$)")
HEADER = ["row", "where", "value", "unit", "netlist"]


def read_text(path, what):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise DatasheetError(f"{what} {path}: cannot read: {err.strerror}") from err
    if not text.strip():
        raise DatasheetError(f"{what} {path} is empty")
    return text


def figures(path, names):
    """{name: value} of each name printed as 'name = number' in a run's log.

    A line that prints one of the names without a finite number first
    (nan, a cut line) is an error, as is a name printed twice with two values
    or not at all; other lines are ngspice's and are left alone.
    """
    text = read_text(path, "log")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        value = NUMBER.match(match[2].strip())
        if not value or not math.isfinite(float(value[1])):
            raise DatasheetError(f"{path}:{number}: garbled figure line: {line.strip()!r}")
        if match[1] in found and found[match[1]] != float(value[1]):
            raise DatasheetError(f"{path}:{number}: {match[1]} printed again with another value")
        found[match[1]] = float(value[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}: the run failed or did not print it")
    return found


def vector(path, name, length):
    """A vector that ngspice's print wrote as a table (Index, scale, vector), across its pages."""
    lines = read_text(path, "log").splitlines()
    found, column = {}, None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if words[:1] == ["Index"]:
            column = words.index(name) if name in words else None
            continue
        if column is None or re.fullmatch(r"-+", line.strip()):
            continue
        cells = line.split("\t")
        if not cells[0].strip().isdigit():
            column = None
            continue
        cell = cells[column].strip() if column < len(cells) else ""
        if not cell:
            continue
        try:
            value = float(cell)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: garbled row of {name}: {line.strip()!r}") from None
        index = int(cells[0])
        if not math.isfinite(value) or found.get(index, value) != value:
            raise DatasheetError(f"{path}:{number}: {name}[{index}] is {cell}")
        found[index] = value
    if sorted(found) != list(range(length)):
        raise DatasheetError(f"{path}: {name} has {len(found)} of its {length} entries: "
                             "the run failed or did not print it")
    return np.array([found[index] for index in range(length)])


def values(path):
    """{row: [(where, value, netlist)]} of a run's values.csv, every line whole."""
    text = read_text(path, "figures")
    table = list(csv.reader(text.splitlines()))
    if table[0] != HEADER:
        raise DatasheetError(f"{path}:1: header {','.join(table[0])}, expected {','.join(HEADER)}")
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
    try:
        found = read_values(path)
    except ResultsError as err:
        raise DatasheetError(str(err)) from err
    for row, entries in found.items():
        if not all(math.isfinite(value) for _, value, _ in entries):
            raise DatasheetError(f"{path}: row {row} has a value that is not finite")
    return found


def row_value(found, row, where, path):
    entries = [value for place, value, _ in found.get(row, []) if place == where]
    if len(entries) != 1:
        raise DatasheetError(f"{path}: row {row} at {where} has {len(entries)} values, expected one")
    return entries[0]


def run_folders(folder, bench, count=None):
    """The run folders of a bench: spec/BENCH/CORNER* under the run's folder."""
    found = sorted(Path(folder).glob(f"spec/{bench}/*"), key=lambda p: [int(t) if t.isdigit() else t
                                                                       for t in re.split(r"(\d+)", p.name)])
    found = [path for path in found if path.is_dir()]
    if not found or count is not None and len(found) != count:
        raise DatasheetError(f"{folder}: {len(found)} runs of {bench}, expected {count or 'some'}")
    return found


def netlist_kind(run_folder):
    """extracted if signoff simulated the drawn channel's extraction, else schematic."""
    text = read_text(Path(run_folder) / "cells.spice", "netlist")
    return "extracted" if re.search(r"(?m)^\* channel, extracted by ", text) else "schematic"


SUMMARY_WORD = r"[\w.]+=[^,]+"


def judge(run, log_text, code):
    """Raise unless signoff sim ran every run of this bench to figures.

    signoff sim exits 1 both for a run that failed and for a row outside its
    limit; the latter is a result that the datasheet shows. A run that failed
    says so in its bench's summary line, which is otherwise name=value words.
    """
    if code not in (0, 1):
        raise DatasheetError(f"{run.name}: signoff sim exited {code}")
    summaries = [line for line in log_text.splitlines()
                 if any(line.startswith(f"{bench} ") for bench in run.benches) and ": " in line]
    for corner in run.corners:
        if not any(line.split(": ", 1)[0].split()[1:2] == [corner] for line in summaries):
            raise DatasheetError(f"{run.name}: signoff sim gave no summary for {corner}")
    for line in summaries:
        summary = line.split(": ", 1)[1]
        if not re.fullmatch(rf"{SUMMARY_WORD}(, {SUMMARY_WORD})*", summary) \
                or "=none" in summary:
            raise DatasheetError(f"{run.name}: a run failed: {line}")


# --- the runs -----------------------------------------------------------------

def own_configuration(config, folder):
    """The project's configuration and the datasheet's own benches."""
    path = folder / "datasheet.toml"
    lines = ["# datasheet runs: the project's configuration and the datasheet's own benches",
             f'include = "{config}"', ""]
    for name, deck in OWN_BENCHES.items():
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', ""]
    path.write_text("\n".join(lines))
    return path


def preflight(parameters):
    """What the build needs besides the runs, before the runs' half hour."""
    try:
        import matplotlib  # noqa: F401
    except ImportError as err:
        raise DatasheetError("matplotlib is missing: pip install matplotlib") from err
    try:
        model.load("tt", parameters)
    except model.ModelError as err:
        raise DatasheetError(f"model: {err}: run make model-parameters") from err
    for path, maker in ((LAYOUT, "make pictures"), (GDS, "make layout")):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run {maker}")


def simulate(signoff, config, folder, cores):
    """Every run of the plan: the heavy one beside the others in turn, two at a time."""
    folder.mkdir(parents=True, exist_ok=True)
    own = own_configuration(config, folder)
    tree = revision()
    if tree == "an untracked tree":
        raise DatasheetError("git describe failed: the runs need a commit to name")
    record = {"tree": tree, "runs": {}}
    started = time.time()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def start(run):
        words = run.command(signoff, config, own, folder, cores)
        subprocess.run(["rm", "-rf", str(folder / run.name)], check=True)
        progress(f"start {run.name}: {' '.join(words)}")
        log = open(folder / f"{run.name}.log", "w")
        return words, log, time.time(), subprocess.Popen(words, cwd=ROOT, stdout=log,
                                                         stderr=subprocess.STDOUT)

    def finish(run, words, log, begun, process):
        code = process.wait()
        log.close()
        seconds = time.time() - begun
        progress(f"{run.name}: exit {code} after {seconds / 60:.1f} min")
        record["runs"][run.name] = {"command": " ".join(words), "exit": code, "seconds": round(seconds, 1)}

    heavy = [(run, *start(run)) for run in PLAN if run.heavy]
    for run in PLAN:
        if not run.heavy:
            finish(run, *start(run))
    for run, *rest in heavy:
        finish(run, *rest)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record["seconds"] = round(time.time() - started, 1)
    record["cpu_seconds"] = round(cpu_after.ru_utime + cpu_after.ru_stime
                                  - cpu_before.ru_utime - cpu_before.ru_stime, 1)
    (folder / "runs.json").write_text(json.dumps(record, indent=1) + "\n")
    progress(f"runs took {record['seconds'] / 60:.1f} min wall, {record['cpu_seconds'] / 60:.1f} min CPU")
    return record


# --- figures of each run ------------------------------------------------------

def run_record(folder):
    path = Path(folder) / "runs.json"
    try:
        record = json.loads(read_text(path, "run record"))
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path}: not JSON: {err}") from err
    for run in PLAN:
        if run.name not in record.get("runs", {}):
            raise DatasheetError(f"{path}: no run {run.name}")
        entry = record["runs"][run.name]
        judge(run, read_text(Path(folder) / f"{run.name}.log", "signoff log"), entry["exit"])
    return record


def pulses(folder):
    [where] = run_folders(folder / "pulses", "pulses", 1)
    log = where / "run.log"
    printed = figures(log, [f"peak_{q}_mv" for q in PULSE_E] + ["gain_uv_per_e", "vthr_found"])
    waves = {}
    for charge in PULSE_E:
        try:
            t, (v,) = measure.read_waveform(where / f"pulse_{charge}.txt")
        except measure.MeasureError as err:
            raise DatasheetError(str(err)) from err
        base = float(np.mean(v[(t > INJECTION / 2) & (t < INJECTION)]))
        peak = measure.peak_step(t, v, (INJECTION / 2, 0.99 * INJECTION), (INJECTION, t[-1])) * 1e3
        if abs(peak / printed[f"peak_{charge}_mv"] - 1) > PEAK_AGREE:
            raise DatasheetError(f"{where}: pulse_{charge}.txt peaks at {peak:.2f} mV, "
                                 f"the deck printed {printed[f'peak_{charge}_mv']:.2f} mV")
        waves[charge] = (t, (v - base) * 1e3)
    return {"printed": printed, "waves": waves, "kind": netlist_kind(where)}


def tot_charge(folder, parameters, pulse_vthr):
    [where] = run_folders(folder / "tot_charge", "tot_charge", 1)
    printed = figures(where / "run.log", [f"tot_{q}_ns" for q in TOT_E] + ["vthr_found"])
    vthr = printed["vthr_found"]
    # check that both runs' searches, on one circuit, found one VTHR
    if abs(vthr - pulse_vthr) > VTHR_AGREE:
        raise DatasheetError(f"{where}: VTHR {vthr:.6f} V, the pulses run found {pulse_vthr:.6f} V")
    try:
        p = model.load("tt", parameters)
        modelled = [model.time_over_threshold(p, q, LEAK, vthr, CODE) for q in TOT_E]
    except model.ModelError as err:
        raise DatasheetError(f"model: {err}") from err
    if any(width is None for width in modelled):
        raise DatasheetError(f"model: a hit of {TOT_E[modelled.index(None)]} e- does not fire")
    return {"extracted": np.array([printed[f"tot_{q}_ns"] for q in TOT_E]),
            "model": np.array(modelled) * 1e9, "vthr": vthr, "kind": netlist_kind(where)}


def noise(folder):
    path = folder / "noise" / "spec" / "values.csv"
    found = values(path)
    enc = {corner: row_value(found, "enc", corner, path) for corner in CORNERS}
    if not all(value > 0 for value in enc.values()):
        raise DatasheetError(f"{path}: an ENC is not positive")
    kinds = {netlist_kind(where) for where in run_folders(folder / "noise", "noise", len(CORNERS))}
    return {"enc": enc, "kind": " and ".join(sorted(kinds))}


def dac(folder):
    [where] = run_folders(folder / "dac", "dac", 1)
    log = where / "run.log"
    printed = figures(log, ["gain_uv_per_e", "dnl_max_lsb", "range_e", "lsb_mv", "monotonic"])
    trips = vector(log, "trips", 16)
    printed_dnl = vector(log, "dnl", 15)
    try:
        dnl, worst, monotonic = measure.dnl(trips)
    except measure.MeasureError as err:
        raise DatasheetError(f"{log}: {err}") from err
    if np.max(np.abs(dnl - printed_dnl)) > DNL_AGREE or abs(worst - printed["dnl_max_lsb"]) > DNL_AGREE:
        raise DatasheetError(f"{log}: the printed DNL differs from the trip points'")
    gain = printed["gain_uv_per_e"] * 1e-6
    # turn trip points into threshold shifts: the threshold moves opposite to the trip
    shift = (trips[CODE] - trips) / gain
    return {"trips": trips, "dnl": dnl, "worst": worst, "monotonic": monotonic, "shift": shift,
            "printed": printed, "kind": netlist_kind(where)}


def trim_samples(folder, count, specs):
    wheres = run_folders(folder / "trim", "trim", count)
    samples = [figures(where / "command.log", SAMPLE_FIGURES) for where in wheres]
    columns = {name: np.array([sample[name] for sample in samples]) for name in SAMPLE_FIGURES}
    path = folder / "trim" / "spec" / "values.csv"
    found = values(path)
    # compare the samples' sigma with signoff's own, row by row
    rows = [(spec["name"], spec["figure"][5:]) for spec in specs
            if spec.get("figure", "").startswith("trim.") and spec.get("statistic") == "sigma"]
    if {figure for _, figure in rows} != set(SAMPLE_FIGURES) - {"code"}:
        raise DatasheetError("the configuration's trim rows are not the datasheet's figures")
    for row, figure in rows:
        sigma = statistics.stdev(columns[figure])
        reported = row_value(found, row, f"tt, sigma of {count} samples", path)
        if abs(reported / sigma - 1) > 1e-3:
            raise DatasheetError(f"{path}: {row} sigma {reported:g} e-, the samples' logs give {sigma:g} e-")
    return {"columns": columns, "count": len(samples),
            "kind": " and ".join(sorted({netlist_kind(where) for where in wheres}))}


# --- plots ----------------------------------------------------------------------

def figure(height=3.6, panels=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(1, panels, figsize=(WIDTH_IN, height), dpi=DPI)


def save(fig, path):
    from matplotlib import pyplot
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(fig)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise DatasheetError(f"{path}: {size} bytes, over {LARGEST_PNG}")
    progress(f"wrote {path} ({size // 1000} kB)")


def plot_pulses(data, path):
    fig, ax = figure()
    for charge, (t, v) in data["waves"].items():
        ax.plot((t - INJECTION) * 1e9, v, lw=1, label=f"{charge} e-")
    ax.set_xlim(-20, (t[-1] - INJECTION) * 1e9)
    ax.set_xlabel("time after injection (ns)")
    ax.set_ylabel("amplifier output over baseline (mV)")
    ax.set_title(f"CSA output at the discriminator input, tt, 10 nA, threshold 1000 e- ({data['kind']})")
    ax.legend()
    save(fig, path)


def plot_tot(data, path):
    fig, ax = figure()
    charges = np.array(TOT_E) / 1000
    ax.plot(charges, data["extracted"], "o-", lw=1, label=f"transistors ({data['kind']})")
    ax.plot(charges, data["model"], "s--", lw=1, mfc="none", label="model")
    ax.set_xlabel("charge (ke-)")
    ax.set_ylabel("time over threshold (ns)")
    ax.set_title(f"Time over threshold, tt, 10 nA, VTHR {data['vthr']:.4f} V (1000 e-)")
    ax.legend()
    save(fig, path)


def plot_enc(data, limit, path):
    fig, ax = figure(3.0)
    ax.bar(list(data["enc"]), list(data["enc"].values()), width=0.5, label=data["kind"])
    ax.axhline(limit, color="tab:red", lw=1, label=f"limit {limit:g} e- rms")
    for x, value in enumerate(data["enc"].values()):
        ax.annotate(f"{value:.0f}", (x, value), ha="center", va="bottom")
    ax.set_ylim(0, 1.3 * max(limit, *data["enc"].values()))
    ax.set_ylabel("ENC (e- rms)")
    ax.set_title(f"Equivalent noise charge at each corner ({data['kind']})")
    ax.legend(loc="upper left")
    save(fig, path)


def plot_dac(data, limit, path):
    fig, (left, right) = figure(3.2, 2)
    codes = np.arange(16)
    left.plot(codes, data["shift"], "o-", lw=1, ms=3)
    left.set_xlabel("trim code")
    left.set_ylabel("threshold shift from code 8 (e-)")
    left.set_title("Transfer, tt")
    right.bar(codes[1:] - 0.5, data["dnl"], width=0.6)
    for level in (-limit, limit):
        right.axhline(level, color="tab:red", lw=1)
    for axis in (left, right):
        axis.xaxis.get_major_locator().set_params(integer=True)
    right.set_xlabel("step between codes")
    right.set_ylabel("DNL (LSB)")
    right.set_title(f"DNL, limit +/-{limit:g} LSB ({data['kind']})")
    save(fig, path)


def plot_histograms(data, target, path):
    fig, ax = figure(3.2)
    columns = data["columns"]
    low = min(columns["thr_untrimmed_e"].min(), columns["thr_trimmed_e"].min())
    high = max(columns["thr_untrimmed_e"].max(), columns["thr_trimmed_e"].max())
    bins = np.arange(math.floor(low / 25) * 25, high + 25, 25)
    for name, label in (("thr_untrimmed_e", "before trim (code 8)"), ("thr_trimmed_e", "after trim")):
        ax.hist(columns[name], bins=bins, histtype="stepfilled", alpha=0.5,
                label=f"{label}: sigma {statistics.stdev(columns[name]):.0f} e-")
    ax.axvline(target, color="k", lw=1, ls=":", label=f"target {target:g} e-")
    ax.yaxis.get_major_locator().set_params(integer=True)
    ax.set_xlabel("threshold (e-)")
    ax.set_ylabel("samples")
    ax.set_title(f"Threshold of {data['count']} mismatch samples, tt ({data['kind']})")
    ax.legend()
    save(fig, path)


def plot_range(data, limit, path):
    fig, (left, right) = figure(3.2, 2)
    labels = [label.replace(", ", "\n") for _, label in CONDITIONS]
    means = [float(np.mean(data["columns"][name])) for name, _ in CONDITIONS]
    sigmas = [statistics.stdev(data["columns"][name]) for name, _ in CONDITIONS]
    x = np.arange(len(CONDITIONS))
    left.errorbar(x, means, yerr=sigmas, fmt="o", capsize=3)
    left.set_xticks(x, labels)
    left.set_ylabel("trimmed threshold, mean +/- sigma (e-)")
    left.set_title("Code kept from 27 C, 1.2 V")
    right.bar(x, sigmas, width=0.5)
    right.axhline(limit, color="tab:red", lw=1, label=f"limit {limit:g} e- rms")
    right.set_ylim(0, 1.3 * max(limit, *sigmas))
    right.set_xticks(x, labels)
    right.set_ylabel("sigma (e- rms)")
    right.set_title(f"Dispersion ({data['kind']})")
    right.legend(loc="upper left")
    save(fig, path)


# --- the document -----------------------------------------------------------------

def pins(path):
    text = read_text(path, "channel netlist")
    match = re.search(r"(?im)^\.subckt\s+channel\s+(.*)$", text)
    if not match:
        raise DatasheetError(f"{path}: no .subckt channel")
    names = match[1].split()
    unknown = [name for name in names if name not in PINS]
    gone = [name for name in PINS if name not in names]
    if unknown or gone:
        raise DatasheetError(f"{path}: pins differ from the datasheet's: "
                             f"new {', '.join(unknown) or 'none'}, gone {', '.join(gone) or 'none'}")
    return names


def spec_limit(specs, name, side):
    for spec in specs:
        if spec["name"] == name and side in spec:
            return float(spec[side])
    raise DatasheetError(f"the configuration has no row {name} with a {side}")


def operating(corners):
    fixture = read_text(FIXTURE, "fixture")
    params = deck_params(fixture)
    sensor = re.search(r"(?im)^csens\s+\S+\s+\S+\s+(\S+)", fixture)
    if not sensor or not {"iref", "vref", "ileak"} <= set(params):
        raise DatasheetError(f"{FIXTURE}: no sensor, iref, vref or ileak")
    vdds = [corner["vdd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    lines = ["| condition | value |", "|---|---|",
             f"| supply VDD | {min(vdds):g} to {max(vdds):g} V, 1.2 V typical |",
             f"| temperature | {min(temps):g} to {max(temps):g} C, 27 C typical |",
             f"| IREF | {params['iref'] * 1e6:g} uA |",
             f"| VREF | {params['vref']:g} V |",
             f"| sensor (bench) | {sensor[1].replace('f', ' fF')}, {params['ileak'] * 1e9:g} nA leakage |",
             "", "Corners of the runs:", "",
             "| corner | devices | VDD | temperature |", "|---|---|---|---|"]
    for corner in corners:
        devices = corner.get("process", "")
        extra = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        lines.append(f"| {corner['name']} | {devices}{', ' + extra if extra else ''} | "
                     f"{corner['vdd']:g} V | {corner['temp']:g} C |")
    return lines


def document(record, data, specs, corners, parameters_run, written):
    enc_limit = spec_limit(specs, "enc", "max")
    dnl_limit = spec_limit(specs, "dac_dnl", "max")
    range_limit = spec_limit(specs, "dac_range", "min")
    sigma_limit = spec_limit(specs, "thr_dispersion_trimmed", "max")
    runs = record["runs"]
    pul, tot, noi, da, tri = (data[name] for name in ("pulses", "tot_charge", "noise", "dac", "trim"))
    cols = tri["columns"]

    def mean_sigma(name):
        return f"{np.mean(cols[name]):.0f} / {statistics.stdev(cols[name]):.1f}"

    gain = pul["printed"]["gain_uv_per_e"]
    tot_error = np.abs(tot["model"] / tot["extracted"] - 1) * 100
    worst_at = int(np.argmax(tot_error))
    worst_tot = tot_error[worst_at]
    rows = [
        ("Amplifier gain, 1000 e- calibration hit", f"{gain:.2f} uV/e-", "", pul["kind"], "pulses"),
        ("Amplifier peak, 20000 e-", f"{pul['printed']['peak_20000_mv']:.0f} mV", "", pul["kind"], "pulses"),
        ("VTHR for a 1000 e- threshold, code 8", f"{tot['vthr']:.4f} V", "", tot["kind"], "tot_charge"),
    ]
    for index, charge in enumerate(TOT_E):
        if charge in (2000, 10000, 20000):
            rows.append((f"Time over threshold, {charge} e-", f"{tot['extracted'][index]:.1f} ns", "",
                         tot["kind"], "tot_charge"))
            rows.append((f"Time over threshold, {charge} e-", f"{tot['model'][index]:.1f} ns", "",
                         "model", "model"))
    for corner, value in noi["enc"].items():
        rows.append((f"ENC at {corner}", f"{value:.1f} e- rms", f"at most {enc_limit:g}", noi["kind"], "noise"))
    lsb_e = da["printed"]["lsb_mv"] * 1e3 / da["printed"]["gain_uv_per_e"]
    rows += [
        ("Trim step (LSB), tt", f"{lsb_e:.0f} e- ({da['printed']['lsb_mv']:.2f} mV)", "", da["kind"], "dac"),
        ("Trim range about mid-scale, tt", f"+/-{da['printed']['range_e']:.0f} e-",
         f"at least {range_limit:g}", da["kind"], "dac"),
        ("Largest DNL, tt", f"{da['worst']:.3f} LSB{'' if da['monotonic'] else ', not monotonic'}",
         f"at most {dnl_limit:g}", da["kind"], "dac"),
        (f"Threshold before trim, mean / sigma of {tri['count']}", f"{mean_sigma('thr_untrimmed_e')} e-",
         "reported", tri["kind"], "trim"),
    ]
    for name, label in CONDITIONS:
        rows.append((f"Threshold after trim at {label}, mean / sigma", f"{mean_sigma(name)} e-",
                     f"sigma at most {sigma_limit:g}", tri["kind"], "trim"))

    lines = [
        "# albpixelfront datasheet", "",
        "Generated by `make datasheet` (albpixelfront/datasheet.py) from its own runs; "
        "do not edit by hand.", "",
        "albpixelfront is one readout channel of a hybrid pixel for photon-counting X-ray imaging, "
        "in IHP SG13G2 with 1.2 V devices. A charge-sensitive amplifier integrates the sensor's "
        "electrons; a Krummenacher feedback returns the charge at a constant current and sinks the "
        "sensor's leakage; a discriminator compares the amplifier output with the global threshold "
        "VTHR, and a 4-bit DAC trims each pixel's threshold. OUT is high for a time that grows "
        "with the charge: you read the charge as the time over threshold.", "",
        "You set VTHR for the global threshold, pick each pixel's trim code on T3..T0 so that "
        "its threshold meets the target (code 8 is mid-scale), and measure the width of OUT.", "",
        "## Pins", "", "From `spice/channel.spice` (`.subckt channel`).", "",
        "| pin | function |", "|---|---|",
        *(f"| {name} | {PINS[name]} |" for name in pins(CHANNEL)), "",
        "## Operating conditions", "",
        "The benches bias the channel as below (`benches/fixture.spice`).", "",
        *operating(corners), "",
        "## Results", "",
        "extracted: the drawn channel, extracted with its wiring capacitance, simulated with the "
        "kit's transistor models; schematic: the hand-written netlists; model: "
        "`albpixelfront.model` with its parameters in `albpixelfront/model_parameters.json`. "
        "Hits and thresholds are at 10 nA leakage, with VTHR set for 1000 e- at code 8.", "",
        "| figure | value | limit | kind | run |", "|---|---|---|---|---|",
        *(f"| {a} | {b} | {c} | {d} | {e} |" for a, b, c, d, e in rows), "",
        "### Runs", "",
        f"Every run on the tree `{record['tree']}` (`git describe --always --dirty`); "
        f"{record['seconds'] / 60:.0f} min wall and {record['cpu_seconds'] / 60:.0f} min CPU in all. "
        f"This page and its plots were written from them on the tree `{written}`.", "",
        "| run | command | wall |", "|---|---|---|",
        *(f"| {name} | `{runs[name]['command']}` | {runs[name]['seconds'] / 60:.1f} min |"
          for name in runs),
        f"| model | `python3 -m albpixelfront.datasheet` evaluates `albpixelfront.model` at the "
        f"tot_charge run's VTHR; its parameters come from {parameters_run} | |", "",
        "The runs pulses and tot_charge use `build/datasheet/datasheet.toml`, the project's "
        "configuration with the two datasheet benches `benches/pulses.sp` and `benches/tot_charge.sp`.", "",
        "## Plots", "",
        "### Amplifier pulses", "",
        "![CSA pulses](datasheet/pulses.png)", "",
        "The amplifier output for hits of "
        + ", ".join(f"{q} ({pul['printed'][f'peak_{q}_mv']:.0f} mV)" for q in PULSE_E)
        + " e- (peak over baseline) at the 1000 e- threshold, as in use: a hit over the "
        "threshold fires the discriminator, and OUT holds the leakage compensation for the hit. The return at "
        "constant current gives the linear fall that makes time over threshold grow with "
        "charge.", "",
        "### Time over threshold", "",
        "![Time over threshold](datasheet/tot.png)", "",
        "OUT's width against charge from the transistors and from the model, both at the VTHR "
        f"that the tot_charge run found for a 1000 e- threshold. The model is {worst_tot:.0f} % "
        f"off the transistors at {TOT_E[worst_at]} e-, its worst, and {tot_error[TOT_E.index(10000)]:.1f} % "
        "at 10000 e-.", "",
        "### Noise", "",
        "![ENC](datasheet/enc.png)", "",
        f"ENC at the discriminator input with 80 fF and 10 nA of sensor leakage; the limit is "
        f"{enc_limit:g} e- rms at every corner.", "",
        "### Trim DAC", "",
        "![Trim DAC](datasheet/dac.png)", "",
        "Threshold shift against trim code from the DAC's DC trip points at tt: a higher code "
        "raises the threshold. Right, the DNL of each step from one code to the next.", "",
        "### Threshold dispersion", "",
        "![Threshold histograms](datasheet/trim.png)", "",
        f"The threshold of each of {tri['count']} mismatch samples at code 8, and after its own "
        "trim code is picked for 1000 e- (dotted).", "",
        "![Threshold over supply and temperature](datasheet/range.png)", "",
        "Each sample keeps the code picked at 27 C and 1.2 V and the same VTHR at the ends of "
        "the supply and temperature ranges.", "",
        "## Layout", "",
        "![Channel layout](layout-channel.png)", "",
        "The drawn channel (`make pictures`), the netlist that the extracted runs simulate.", "",
    ]
    return "\n".join(lines)


def build(folder, parameters, doc, plots):
    """Plots and the document from the runs in folder."""
    record = run_record(folder)
    try:
        corners, specs = load(CONFIG)
    except RecordError as err:
        raise DatasheetError(str(err)) from err
    try:
        parameters_run = json.loads(read_text(parameters, "model parameters")).get("run") or "an unnamed run"
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{parameters}: not JSON: {err}") from err
    count = max(spec.get("samples", 0) for spec in specs if spec.get("figure", "").startswith("trim."))
    data = {"pulses": pulses(folder)}
    data.update({
        "tot_charge": tot_charge(folder, parameters, data["pulses"]["printed"]["vthr_found"]),
        "noise": noise(folder),
        "dac": dac(folder),
        "trim": trim_samples(folder, count, specs),
    })
    plots.mkdir(parents=True, exist_ok=True)
    plot_pulses(data["pulses"], plots / "pulses.png")
    plot_tot(data["tot_charge"], plots / "tot.png")
    plot_enc(data["noise"], spec_limit(specs, "enc", "max"), plots / "enc.png")
    plot_dac(data["dac"], spec_limit(specs, "dac_dnl", "max"), plots / "dac.png")
    plot_histograms(data["trim"], 1000, plots / "trim.png")
    plot_range(data["trim"], spec_limit(specs, "thr_dispersion_trimmed", "max"), plots / "range.png")
    written = revision()
    doc.write_text(document(record, data, specs, corners, f"`{parameters_run}`", written) + "\n")
    progress(f"wrote {doc}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m albpixelfront.datasheet",
        description="Run the datasheet's benches through signoff sim, then write docs/datasheet.md "
                    "and its plots from those runs.")
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    parser.add_argument("--cores", type=int, default=6, help="cores of the trim run (default 6)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the runs (default build/datasheet)")
    parser.add_argument("--reuse", action="store_true",
                        help="write the datasheet from the runs already in the folder")
    parser.add_argument("--parameters", type=Path, default=model.PARAMETERS)
    args = parser.parse_args(argv)
    # run from the root, as every path of the project and its configuration reads
    os.chdir(ROOT)
    try:
        preflight(args.parameters)
        if not args.reuse:
            simulate(args.signoff, CONFIG, args.runs, args.cores)
        build(args.runs, args.parameters, ROOT / DOC, ROOT / PLOTS)
    except (DatasheetError, OSError) as err:
        print(f"datasheet: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
