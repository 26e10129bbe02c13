"""Corner, crossing and mismatch records."""

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from .results import FIGURE, ResultsError, margin, read_values
from .headroom import revision

CODES = 16
SAMPLE = re.compile(r"sample (\d+)")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.*)$")

RECORDS = {
    "corners": {
        "runs": [("signoff/albpixelfront.toml",
                  ["hit", "noise", "tot", "dac", "power", "stab", "startup", "twohit"], "locked", "0"),
                 ("signoff/headroom.toml", ["headroom"], "locked", "0")],
        "about": "Every transistor row's bench at the four locked corners; drawn blocks as extracted.",
    },
    "crossings": {
        "runs": [("records/crossings.toml", ["hit", "tot", "twohit", "stab", "startup", "dac"], "crossings", "0"),
                 ("records/crossings-headroom.toml", ["headroom"], "crossings", "0")],
        "about": "Each block's shortest bench at the crossings of the specification's ranges that no "
                 "locked corner runs; drawn blocks as extracted, the headroom bench on the schematic.",
    },
    "spread": {
        # the groups are found by instance name, which only the schematic keeps
        "runs": [("records/spread.toml", ["spread", "--schematic"], "tt", "20")],
        "about": "The threshold's trip point at mid-scale with one matched group mismatched at a time, "
                 "20 fixed seeds at tt.",
    },
    "hysteresis": {
        "runs": [("records/hysteresis.toml", ["double_fire"], "tt", "0")],
        "about": "Trains of 20 hits of 2000 and of 10000 e- at tt with seeded noise at IN, "
                 "sized from the noise bench; OUT pulses counted per hit.",
    },
    "totspread": {
        "runs": [("records/totspread.toml", ["return_mc"], "tt", "30")],
        "about": "The Krummenacher block's return current for 30 fixed seeds at tt, turned into "
                 "time over threshold at 10000 e- and 10 nA by the model's typical parameters.",
    },
    "schematic": {
        "runs": [("signoff/albpixelfront.toml",
                  ["hit", "noise", "tot", "dac", "power", "stab", "startup", "twohit", "model", "--schematic"],
                  "locked", "0")],
        "about": "Every transistor row's bench at the four locked corners on the schematic, "
                 "whose figures the README's table sets beside the extracted ones.",
    },
    "mismatch": {
        "runs": [("signoff/albpixelfront.toml", ["trim", "dac"], "tt", "100")],
        "about": "The fixed-seed mismatch run of the trim search and the DAC at tt.",
    },
}
LOCKED = "tt,slow_cold,slow_hot,fast_cold"


class RecordError(RuntimeError):
    """A record cannot be made."""


def load(path, seen=None):
    """Corners and rows of a configuration, its includes followed."""
    seen = seen or set()
    path = Path(path)
    if path in seen:
        raise RecordError(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    corners, specs = [], []
    if "include" in data:
        corners, specs = load(data["include"], seen)
    return corners + data.get("corner", []), specs + data.get("spec", [])


def simulate(config, benches, corners, samples, folder):
    command = ["signoff", "sim", config, *benches, "--samples", samples, "--out", str(folder)]
    if corners:
        command += ["--corner", corners]
    print("records: " + " ".join(command), file=sys.stderr, flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    # a missed row makes signoff sim exit non-zero; the record lists it
    if not (folder / "spec" / "values.csv").exists():
        raise RecordError(f"signoff sim wrote no figures (exit {done.returncode}); see {folder / 'sim.log'}")
    return command


def limit_text(spec):
    words = [f"{word} {spec[side]:g}" for side, word in (("min", "at least"), ("max", "at most")) if side in spec]
    return " and ".join(words) or "reported"


def unmeasured_rows(log):
    """{row: reason} for the rows that a run of signoff sim left without figures.

    Where any run of a row gives no value, signoff sim keeps none of the
    row's figures, so the record names the row and the reason instead."""
    found = {}
    for line in log.splitlines():
        if match := UNMEASURED.match(line.strip()):
            found[match.group(1)] = match.group(2)
    return found


def value_table(specs, values, unmeasured=None):
    """Every figure of every row, met or missed, and every row left without figures."""
    lines = ["| row | where | figure | limit | status |", "|---|---|---|---|---|"]
    missed = 0
    for spec in specs:
        if spec["name"] in (unmeasured or {}):
            reason = unmeasured[spec["name"]].replace("|", "/")
            lines.append(f"| {spec['name']} | | none | {limit_text(spec)} | not measured: {reason} |")
            missed += 0 if spec.get("stretch") else 1
        for where, value, netlist in values.get(spec["name"], []):
            # a row held only at some corners is not judged at the others
            if "corners" in spec and where.split()[0] not in spec["corners"]:
                continue
            if "min" in spec or "max" in spec:
                met = margin(spec, value) >= 0
                status = ("met" if met else "missed") + (" (stretch)" if spec.get("stretch") else "")
                missed += 0 if met or spec.get("stretch") else 1
            else:
                status = "reported"
            lines.append(f"| {spec['name']} | {where} | {value:.4g} {spec.get('unit', '')} | "
                         f"{limit_text(spec)} | {status}, {netlist} |")
    return "\n".join(lines), missed


def sample_figures(folder, bench):
    """{sample: {figure: value}} from the run logs of a bench's mismatch samples."""
    found = {}
    logs = [*Path(folder).glob(f"**/{bench}/*sample_*/run.log"), *Path(folder).glob(f"**/{bench}/*sample_*/command.log")]
    for log in sorted(logs):
        number = int(log.parent.name.rsplit("_", 1)[-1])
        figures = {}
        for line in log.read_text().splitlines():
            if match := FIGURE.match(line.strip()):
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
        found[number] = figures
    return found


def mismatch_summary(folder):
    trim = sample_figures(folder, "trim")
    dac = sample_figures(folder, "dac")
    if not trim or not dac:
        raise RecordError(f"no mismatch samples of trim and dac under {folder}")
    lines = []
    complete = {n: f for n, f in trim.items() if {"thr_untrimmed_e", "thr_trimmed_e", "code"} <= set(f)}
    failed = sorted(set(trim) - set(complete))
    untrimmed = [f["thr_untrimmed_e"] for f in complete.values()]
    trimmed = [f["thr_trimmed_e"] for f in complete.values()]
    edge = sorted(n for n, f in complete.items() if f["code"] in (0, CODES - 1))
    dnl = {n: f["dnl_max_lsb"] for n, f in dac.items() if "dnl_max_lsb" in f}
    if len(untrimmed) < 2 or not dnl:
        raise RecordError("too few complete samples for a summary")
    worst = max(dnl, key=dnl.get)
    lines += [
        "| figure | value |", "|---|---|",
        f"| trim samples run, complete | {len(trim)}, {len(complete)} |",
        f"| untrimmed threshold, mean | {statistics.mean(untrimmed):.1f} e- |",
        f"| untrimmed threshold, sigma | {statistics.stdev(untrimmed):.1f} e- rms |",
        f"| trimmed threshold, mean | {statistics.mean(trimmed):.1f} e- |",
        f"| trimmed threshold, sigma | {statistics.stdev(trimmed):.1f} e- rms |",
        f"| samples at the end of the trim's reach (code 0 or 15) | {len(edge)}: {', '.join(map(str, edge)) or 'none'} |",
        f"| DAC samples with a DNL figure | {len(dnl)} of {len(dac)} |",
        f"| worst DNL | {dnl[worst]:.3f} LSB (sample {worst}) |",
        f"| trim samples without a figure | {', '.join(map(str, failed)) or 'none'} |",
    ]
    return "\n".join(lines)


def spread_summary(folder):
    """Sigma of the trip point for each group, in mV and in electrons at the typical gain."""
    found = sample_figures(folder, "spread")
    if len(found) < 2:
        raise RecordError(f"too few spread samples under {folder}")
    gains = [f["gain_uv_per_e"] for f in found.values() if "gain_uv_per_e" in f]
    if not gains:
        raise RecordError("the spread runs printed no gain")
    gain = statistics.mean(gains)
    groups = sorted({name for f in found.values() for name in f if name.startswith("trip_")})
    sigmas = {}
    for name in groups:
        values = [f[name] for f in found.values() if name in f]
        if len(values) < 2:
            raise RecordError(f"{name}: fewer than two samples")
        sigmas[name[5:-3]] = statistics.stdev(values)
    total = sum(s * s for s in sigmas.values()) ** 0.5
    lines = [f"Gain of the circuit without mismatch: {gain:.2f} uV/e-, {len(found)} samples.", "",
             "| group | sigma (mV) | sigma (e-) | share of the variance |", "|---|---|---|---|"]
    for group, sigma in sorted(sigmas.items(), key=lambda item: -item[1]):
        lines.append(f"| {group} | {sigma:.3f} | {sigma / gain * 1e3:.0f} | {100 * sigma * sigma / total / total:.0f} % |")
    lines.append(f"| all groups, added in power | {total:.3f} | {total / gain * 1e3:.0f} | 100 % |")
    return "\n".join(lines)


def tot_spread_summary(folder):
    """Time over threshold at 10000 e- for each sample's return current and linear range."""
    from . import model
    found = sample_figures(folder, "return_mc")
    typical = model.load("tt")
    widths, failed = [], []
    for number, figures in sorted(found.items()):
        if figures.get("return_ok") != 1 or not {"return_large_na", "return_small_na"} <= set(figures):
            failed.append(number)
            continue
        large, small = figures["return_large_na"] * 1e-9, figures["return_small_na"] * 1e-9
        width = 15e-3 / math.atanh(small / large)
        sample = model.Parameters.from_dict({**vars(typical), "return_current": [large, large],
                                             "linear_range": [width, width]})
        widths.append(model.time_over_threshold(sample, 10000, 10e-9) * 1e9)
    if len(widths) < 2:
        raise RecordError(f"too few return samples under {folder}")
    nominal = model.time_over_threshold(typical, 10000, 10e-9) * 1e9
    mean, sigma = statistics.mean(widths), statistics.stdev(widths)
    return "\n".join([
        "| figure | value |", "|---|---|",
        f"| samples run, complete | {len(found)}, {len(widths)} |",
        f"| time over threshold at 10000 e-, typical parameters | {nominal:.1f} ns |",
        f"| time over threshold, mean of the samples | {mean:.1f} ns |",
        f"| time over threshold, sigma | {sigma:.1f} ns ({100 * sigma / mean:.1f} %) |",
        f"| shortest, longest | {min(widths):.1f} ns, {max(widths):.1f} ns |",
        f"| samples without a figure | {', '.join(map(str, failed)) or 'none'} |",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m albpixelfront.records",
                                     description="Run a record and write docs/records/NAME.md.")
    parser.add_argument("name", choices=sorted(RECORDS))
    parser.add_argument("--out", type=Path, default=Path("docs/records"))
    args = parser.parse_args(argv)
    record = RECORDS[args.name]
    commands, specs, values, unmeasured, summary = [], [], {}, {}, ""
    try:
        for index, (config, benches, which, samples) in enumerate(record["runs"]):
            folder = Path("build/records") / f"{args.name}_{index}"
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            corners, rows = load(config)
            if which == "locked":
                names = LOCKED
            elif which == "crossings":
                names = ",".join(c["name"] for c in corners if c["name"] not in LOCKED.split(","))
            else:
                names = which
            commands.append(" ".join(simulate(config, benches, names, samples, folder)))
            specs += [row for row in rows if row["name"] not in {s["name"] for s in specs}]
            unmeasured.update(unmeasured_rows((folder / "sim.log").read_text()))
            for name, found in read_values(folder / "spec" / "values.csv").items():
                values.setdefault(name, []).extend(found)
            if args.name == "mismatch":
                summary = mismatch_summary(folder)
            elif args.name == "spread":
                summary = spread_summary(folder)
            elif args.name == "totspread":
                summary = tot_spread_summary(folder)
    except (RecordError, ResultsError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    table, missed = value_table(specs, values, unmeasured)
    args.out.mkdir(parents=True, exist_ok=True)
    target = args.out / f"{args.name}.md"
    text = (f"# {args.name.capitalize()} record\n\n"
            f"Generated by `make {args.name}` (`python3 -m albpixelfront.records {args.name}`) "
            f"on commit {revision()}; do not edit by hand. {record['about']} "
            f"Rows missed: {missed}. Runs:\n\n" + "\n".join(f"- `{c}`" for c in commands) + "\n\n")
    if summary:
        text += summary + "\n\n"
    text += table + "\n"
    target.write_text(text)
    units = {spec["name"]: spec.get("unit", "") for spec in specs}
    figures = [f"# generated by make {args.name} on commit {revision()} with {target.name}; do not edit by hand",
               "row,where,value,unit,netlist"]
    for name, found in values.items():
        figures += [f'{name},"{where}",{value!r},{units.get(name, "")},{netlist}' for where, value, netlist in found]
    target.with_suffix(".csv").write_text("\n".join(figures) + "\n")
    print(f"records: wrote {target}, {missed} rows missed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
