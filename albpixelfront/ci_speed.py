"""Figures and core-seconds of two signoff sim runs of the same benches, side by side.

    python3 -m albpixelfront.ci_speed OLD NEW [--csv FILE] [--markdown FILE]

OLD and NEW are --out folders of `signoff sim` (their spec/BENCH/POINT run
folders). Each run's figures are the 'name = number' lines that signoff reads
from its logs (the last value of each name, a failed measure as nan), and the
vectors that a deck prints as a table (dac's trips and dnl, as trips[3]).
Each run's time is its folder's last log write less its first command file's
write: signoff writes LOG.cmd as a tool starts and the log until it ends, one
core each.

A figure agrees where it is within 1 % of the old one, or within its own
resolution: a bisection's step, a DC sweep's step, or what the solver's
tolerances leave of a level or a difference of levels (RESOLUTIONS).
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
LOGS = ("run.log", "post.log", "command.log")
RELTOL, VNTOL = 1e-4, 1e-6        # the configuration's reltol; ngspice's vntol
SHARE = 0.01                      # the 1 % of the brief


class CompareError(RuntimeError):
    """A folder that is not a signoff run, or runs that do not pair up."""


def log_figures(text):
    """{name: last value} as signoff reads a log, with printed vector tables."""
    found = {}
    for line in text.split("\n"):
        failed = FAILED.match(line)
        if failed:
            found[(failed[1] or failed[2]).lower()] = math.nan
            continue
        match = VALUE.match(line)
        if match and match[3].strip() != "bytes.":
            real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
            if real:
                found[match[1].lower()] = float(real[1])
    lines = text.split("\n")
    for number, line in enumerate(lines):
        if not line.startswith("Index "):
            continue
        names = line.split()[1:]
        for row in lines[number + 2:]:
            fields = row.split()
            if not fields or not fields[0].isdigit():
                break
            for name, value in zip(names, fields[1:]):
                if name != "v-sweep" and re.fullmatch(NUMBER, value):
                    found[f"{name.lower()}[{fields[0]}]"] = float(value)
    return found


def run_figures(folder):
    figures = {}
    for name in LOGS:
        path = folder / name
        if path.exists():
            figures.update(log_figures(path.read_text(errors="replace")))
    return figures


def run_seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.log.cmd")]
    ends = [path.stat().st_mtime for path in folder.glob("*.log")]
    if not starts or not ends:
        return math.nan
    return max(ends) - min(starts)


def runs(out):
    """{(bench, point): folder} of a signoff --out folder."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise CompareError(f"{out}: no spec folder; give the --out folder of signoff sim")
    found = {(folder.parent.name, folder.name): folder
             for folder in sorted(spec.glob("*/*")) if folder.is_dir()}
    if not found:
        raise CompareError(f"{spec}: no run folders")
    return found


def point_key(point):
    """Corners first, then their conditions, then samples in number order."""
    match = re.fullmatch(r"(.*?)(?:_sample_(\d+))?", point)
    return (bool(match[2]), match[1], int(match[2] or 0))


# Resolution of a figure, where 1 % is not its measure: a function of the old
# run's figures giving the step in the figure's unit, and the words for it.
def _vthr_step(figures):
    # VTHR bisected 9 times over the 1000 e- step (0.5 to 1.5 times it)
    return figures.get("gain_uv_per_e", math.nan) * 1e-3 / 512


def _level(value):
    return RELTOL * abs(value) + VNTOL


def _level_mv(value):
    return RELTOL * abs(value) + VNTOL * 1e3


def _shift_e(name):
    # |baseline - level| over the gain: two levels near 0.6 V, each good to
    # the solver's reltol
    def step(figures):
        level = figures.get(name.replace("shift_", "v_").replace("_e", ""), 0.6)
        return 2 * _level(level) / (figures.get("gain_uv_per_e", math.nan) * 1e-6)
    return step


def _dac_trip(figures):
    return 40e-6


def _dac_lsb(figures):
    # a step between two trips, each on the 40 uV grid, over the LSB
    return 2 * 40e-6 / (figures.get("lsb_mv", math.nan) * 1e-3)


RESOLUTIONS = {
    ("*", "vthr_found"): (_vthr_step, "VTHR bisection step, 1000 e- step / 512"),
    ("*", "thr_found_e"): (lambda f: 100 / 16, "charge bisection step, 100 e- / 16"),
    ("*", "thr_out"): (lambda f: _level(f.get("thr_out", 0)) if f.get("thr_out", 1) < 0.1 else math.nan,
                       "a quiet run's OUT, at the solver's tolerance (reltol |v| + vntol)"),
    ("*", "out_max_500"): (lambda f: _level(f.get("out_max_500", 0)),
                           "a quiet run's OUT, at the solver's tolerance (reltol |v| + vntol)"),
    ("*", "out_cal"): (lambda f: _level(f.get("out_cal", 0)),
                       "a quiet run's OUT, at the solver's tolerance (reltol |v| + vntol)"),
    ("*", "out_idle"): (lambda f: _level(f.get("out_idle", 0)),
                        "OUT at rest, at the solver's tolerance (reltol |v| + vntol)"),
    ("*", "out_start"): (lambda f: _level(f.get("out_start", 0)),
                         "OUT at rest, at the solver's tolerance (reltol |v| + vntol)"),
    ("*", "out_end"): (lambda f: _level(f.get("out_end", 0)),
                       "OUT at rest, at the solver's tolerance (reltol |v| + vntol)"),
    ("*", "out_end_leak"): (lambda f: _level(f.get("out_end_leak", 0)),
                            "OUT at rest, at the solver's tolerance (reltol |v| + vntol)"),
    ("*", "out_end_dark"): (lambda f: _level(f.get("out_end_dark", 0)),
                            "OUT at rest, at the solver's tolerance (reltol |v| + vntol)"),
    ("*", "base_drift_mv"): (lambda f: 2 * _level_mv(600),
                             "difference of two levels near 0.6 V, each at the solver's reltol"),
    ("*", "kf_drift_mv_per_us"): (lambda f: _level_mv(600),
                                  "difference of two levels over 2 us, at the solver's reltol"),
    ("twohit", "shift_500n_e"): (_shift_e("shift_500n_e"), "baseline less a level near 0.6 V, each at the solver's reltol, over the gain"),
    ("twohit", "shift_1u_e"): (_shift_e("shift_1u_e"), "baseline less a level near 0.6 V, each at the solver's reltol, over the gain"),
    ("twohit", "shift_2u_e"): (_shift_e("shift_2u_e"), "baseline less a level near 0.6 V, each at the solver's reltol, over the gain"),
    ("dac", "trip"): (_dac_trip, "DC sweep step, 40 uV"),
    ("dac", "trip_coarse"): (lambda f: 2e-3, "DC sweep step, 2 mV"),
    ("dac", "trips[*]"): (_dac_trip, "DC sweep step, 40 uV"),
    ("dac", "dnl[*]"): (_dac_lsb, "two trips on the 40 uV grid, over the LSB"),
    ("dac", "dnl_max_lsb"): (_dac_lsb, "two trips on the 40 uV grid, over the LSB"),
    ("trim", "thr_untrimmed_e"): (lambda f: 300 / 64, "bisection step, 300 e- / 64"),
    ("trim", "thr_trimmed_e"): (lambda f: 200 / 64, "bisection step, 200 e- / 64"),
    ("trim", "dynamic_offset_e"): (lambda f: 200 / 64, "the trimmed threshold's bisection step, 200 e- / 64"),
    ("trim", "thr_typical_e"): (lambda f: 100 / 16, "bisection step, 100 e- / 16"),
    ("trim", "thr_*c_*_e"): (lambda f: 800 / 256, "bisection step, 800 e- / 256"),
    ("trim", "vthr_v"): (_vthr_step, "VTHR bisection step, 1000 e- step / 512"),
}


def resolution(bench, name, old_figures):
    for (where, pattern), (step, words) in RESOLUTIONS.items():
        if where in ("*", bench) and re.fullmatch(re.escape(pattern).replace(r"\*", r"[^\]]*"), name):
            return step(old_figures), words
    return math.nan, ""


def compare(old_out, new_out):
    """Rows of every figure of every run in both, and each run's seconds."""
    old_runs, new_runs = runs(old_out), runs(new_out)
    missing = sorted(set(old_runs) ^ set(new_runs))
    if missing:
        raise CompareError("runs in only one of the folders: "
                           + ", ".join(f"{bench}/{point}" for bench, point in missing[:8]))
    rows, times = [], []
    for bench, point in sorted(old_runs, key=lambda key: (key[0], point_key(key[1]))):
        old, new = run_figures(old_runs[bench, point]), run_figures(new_runs[bench, point])
        times.append((bench, point, run_seconds(old_runs[bench, point]),
                      run_seconds(new_runs[bench, point])))
        for name in list(old) + [name for name in new if name not in old]:
            a, b = old.get(name, math.nan), new.get(name, math.nan)
            step, words = resolution(bench, name, old)
            if math.isnan(a) and math.isnan(b):
                verdict = "equal"
            elif math.isnan(a) or math.isnan(b):
                verdict = "only new" if math.isnan(a) else "only old"
            elif a == b or abs(b - a) <= 1e-9 * abs(a):
                verdict = "equal"
            elif abs(b - a) <= SHARE * abs(a):
                verdict = "within 1 %"
            elif abs(b - a) <= step:
                verdict = "within resolution"
            else:
                verdict = "OUTSIDE"
            rows.append({"bench": bench, "point": point, "figure": name, "old": a, "new": b,
                         "change_pct": (b - a) / abs(a) * 100 if a else math.nan,
                         "resolution": step, "verdict": verdict, "resolution_is": words})
    return rows, times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m albpixelfront.ci_speed", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--csv", type=Path, help="every figure of every run")
    args = parser.parse_args(argv)
    try:
        rows, times = compare(args.old, args.new)
    except (CompareError, OSError) as err:
        print(f"ci_speed: error: {err}", file=sys.stderr)
        return 1
    if args.csv:
        with open(args.csv, "w", newline="") as stream:
            table = csv.DictWriter(stream, list(rows[0]))
            table.writeheader()
            for row in rows:
                table.writerow({key: f"{value:.10g}" if isinstance(value, float) else value
                                for key, value in row.items()})
    counts = {}
    for row in rows:
        counts[row["verdict"]] = counts.get(row["verdict"], 0) + 1
    print("figures: " + ", ".join(f"{count} {verdict}" for verdict, count in sorted(counts.items())))
    for row in rows:
        if row["verdict"] in ("OUTSIDE", "only old", "only new"):
            print(f"  {row['verdict']}: {row['bench']}/{row['point']} {row['figure']} "
                  f"{row['old']:.6g} -> {row['new']:.6g}")
    benches = {}
    for bench, _, old, new in times:
        total = benches.setdefault(bench, [0, 0.0, 0.0])
        total[0] += 1
        total[1] += old
        total[2] += new
    for bench, (count, old, new) in benches.items():
        print(f"{bench:8s} {count:3d} runs {old:8.0f} s -> {new:8.0f} s ({old / new:.2f}x)")
    return 0 if "OUTSIDE" not in counts else 2


if __name__ == "__main__":
    sys.exit(main())
