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


# Resolution of a figure, where 1 % is not its measure: a function of the
# old and new runs' figures giving the step in the figure's unit, and the
# words for it.
def _vthr_step(old, new):
    # VTHR bisected 9 times over the 1000 e- step (0.5 to 1.5 times it)
    return old.get("gain_uv_per_e", math.nan) * 1e-6 * 1000 / 512


def _level(value):
    """What the solver's tolerances leave of a node voltage."""
    return RELTOL * abs(value) + VNTOL


def _quiet(name):
    # OUT where it stays low: a level at the solver's tolerance
    def step(old, new):
        a, b = old.get(name, math.nan), new.get(name, math.nan)
        return _level(max(abs(a), abs(b))) if max(abs(a), abs(b)) < 0.1 else math.nan
    return step


def _last_trial(old, new):
    # the search's last trial fires or not as its charge lands a step either
    # side: its OUT peak follows thr_found_e
    moved = abs(old.get("thr_found_e", math.nan) - new.get("thr_found_e", math.nan))
    return math.inf if 0 < moved <= 100 / 16 else _quiet("thr_out")(old, new)


def _levels_mv(old, new):
    # a difference of two levels near 0.6 V, each at the solver's reltol
    return 2 * _level(0.6) * 1e3


def _shift_e(old, new):
    # |baseline - level| over the gain: two levels near 0.6 V
    return 2 * _level(0.6) / (old.get("gain_uv_per_e", math.nan) * 1e-6)


def _dac_lsb(old, new):
    # a step between two trips, each one 40 uV step either way, over the LSB
    return 2 * 40e-6 / (old.get("lsb_mv", math.nan) * 1e-3)


def _dac_lsb_mv(old, new):
    # the LSB is the end trips' difference over 15
    return 2 * 40e-6 / 15 * 1e3


def _dac_range_e(old, new):
    return 40e-6 / (old.get("gain_uv_per_e", math.nan) * 1e-6)


QUIET = "OUT staying low, at the solver's tolerance (reltol abs(v) + vntol)"
RESOLUTIONS = {
    ("*", "vthr_found"): (_vthr_step, "VTHR bisection step, the 1000 e- step / 512"),
    ("*", "thr_found_e"): (lambda old, new: 100 / 16, "charge bisection step, 100 e- / 16"),
    ("*", "thr_out"): (_last_trial, "the search's last trial, which fires as thr_found_e lands a step "
                                    "either side; else " + QUIET),
    ("*", "out_*"): (None, "OUT's level: where it stays low, the solver's tolerance (reltol abs(v) + "
                           "vntol); where it fires, 1 %"),
    ("*", "base_drift_mv"): (_levels_mv, "two levels near 0.6 V, each at the solver's reltol"),
    ("*", "kf_drift_mv_per_us"): (_levels_mv, "two levels near 0.6 V, each at the solver's reltol"),
    ("startup", "err_end"): (_levels_mv, "two levels near 0.6 V, each at the solver's reltol"),
    ("twohit", "shift_*_e"): (_shift_e, "baseline less a level, both near 0.6 V at the solver's reltol, "
                                        "over the gain"),
    # measured: the old bench at fast_cold gave 0.2301, 0.2250 and 0.2221 % at
    # 0.2, 0.1 and 0.5 ns, so its own step moves this small difference of two
    # 181 ns times by 0.008 points (docs/records/ci-speed.md)
    ("tot", "leak_shift_pct"): (lambda old, new: 0.008,
                                "the old bench's own spread over its print step, 0.008 points at fast_cold"),
    ("dac", "trip"): (lambda old, new: 40e-6, "DC sweep step, 40 uV"),
    ("dac", "trips[*]"): (lambda old, new: 40e-6 * 1.5, "DC sweep step, 40 uV, on a grid placed by "
                                                        "the end trips"),
    ("dac", "dnl[*]"): (_dac_lsb, "two trips a 40 uV step either way, over the LSB"),
    ("dac", "dnl_max_lsb"): (_dac_lsb, "two trips a 40 uV step either way, over the LSB"),
    ("dac", "lsb_mv"): (_dac_lsb_mv, "two end trips a 40 uV step either way, over 15"),
    ("dac", "range_mv"): (lambda old, new: 40e-3, "two end trips a 40 uV step either way, halved"),
    ("dac", "range_e"): (_dac_range_e, "two end trips a 40 uV step either way, halved, over the gain"),
    ("trim", "thr_untrimmed_e"): (lambda old, new: 300 / 64, "bisection step, 300 e- / 64"),
    ("trim", "thr_trimmed_e"): (lambda old, new: 200 / 64, "bisection step, 200 e- / 64"),
    ("trim", "dynamic_offset_e"): (lambda old, new: 200 / 64, "the trimmed threshold's bisection step, "
                                                              "200 e- / 64"),
    ("trim", "thr_typical_e"): (lambda old, new: 100 / 16, "bisection step, 100 e- / 16"),
    ("trim", "thr_*c_*_e"): (lambda old, new: 800 / 256, "bisection step, 800 e- / 256"),
    ("trim", "vthr_v"): (_vthr_step, "VTHR bisection step, the 1000 e- step / 512"),
}


def resolution(bench, name, old, new):
    """(step, words) of a figure; nan where 1 % is its only measure."""
    for (where, pattern), (step, words) in RESOLUTIONS.items():
        if where in ("*", bench) and re.fullmatch(re.escape(pattern).replace(r"\*", r"[^\]]*"), name):
            return (step or _quiet(name))(old, new), words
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
            step, words = resolution(bench, name, old, new)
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


def _number(value):
    if isinstance(value, float) and math.isnan(value):
        return "-"
    if isinstance(value, float) and math.isinf(value):
        return "a step"
    return f"{value:.6g}"


VERDICTS = ("equal", "within 1 %", "within resolution", "OUTSIDE", "only old", "only new")


def figure_table(rows):
    """One line a bench's figure: its runs, its largest change, and the verdicts."""
    groups = {}
    for row in rows:
        groups.setdefault((row["bench"], re.sub(r"\[\d+\]$", "[k]", row["figure"])), []).append(row)
    lines = ["| Bench | Figure | Runs | Largest change | Largest change over its resolution | Resolution | Verdicts |",
             "|---|---|---|---|---|---|---|"]
    for (bench, figure), group in groups.items():
        changes = [abs(row["change_pct"]) for row in group if not math.isnan(row["change_pct"])]
        over = [abs(row["new"] - row["old"]) / row["resolution"] for row in group
                if row["resolution"] and not math.isnan(row["resolution"]) and not math.isinf(row["resolution"])
                and not math.isnan(row["new"] - row["old"])]
        words = next((row["resolution_is"] for row in group if row["resolution_is"]), "")
        counts = [f"{sum(row['verdict'] == verdict for row in group)} {verdict}" for verdict in VERDICTS
                  if any(row["verdict"] == verdict for row in group)]
        lines.append(f"| {bench} | {figure} | {len(group)} | "
                     + (f"{max(changes):.3g} %" if changes else "-") + " | "
                     + (f"{max(over):.2f}" if over else "-") + f" | {words or '1 % of the old figure'} | "
                     + ", ".join(counts) + " |")
    return lines


def bench_totals(times):
    """{bench: [runs, old core-s, new core-s]} from (bench, run, old, new) timings."""
    benches = {}
    for bench, _, old, new in times:
        total = benches.setdefault(bench, [0, 0.0, 0.0])
        total[0] += 1
        total[1] += old
        total[2] += new
    return benches


def time_table(times):
    benches = bench_totals(times)
    lines = ["| Bench | Runs | Before (core-s) | After (core-s) | Before / after |", "|---|---|---|---|---|"]
    for bench, (count, old, new) in sorted(benches.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {count} | {old:.0f} | {new:.0f} | {old / new:.2f} |")
    old = sum(total[1] for total in benches.values())
    new = sum(total[2] for total in benches.values())
    lines.append(f"| all | {sum(total[0] for total in benches.values())} | {old:.0f} | {new:.0f} | {old / new:.2f} |")
    return lines


def sample_table(rows, bench="trim"):
    """Each sample's figures, old and new side by side."""
    samples, names = {}, []
    for row in rows:
        if row["bench"] != bench or "_sample_" not in row["point"]:
            continue
        samples.setdefault(row["point"], {})[row["figure"]] = row
        if row["figure"] not in names:
            names.append(row["figure"])
    lines = ["| Sample | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for point in sorted(samples, key=point_key):
        cells = []
        for name in names:
            row = samples[point].get(name)
            if row is None:
                cells.append("")
            elif row["verdict"] == "equal":
                cells.append(_number(row["old"]))
            else:
                cells.append(f"{_number(row['old'])} / {_number(row['new'])}")
        lines.append(f"| {point.rpartition('_')[2]} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m albpixelfront.ci_speed", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--csv", type=Path, help="every figure of every run")
    parser.add_argument("--markdown", type=Path, help="the tables of times, figures and trim samples")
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
    if args.markdown:
        args.markdown.write_text("\n".join(
            ["## Core-seconds of each bench", "", *time_table(times), "",
             "## Figures", "", *figure_table(rows), "",
             "## The trim samples, old / new where they differ", "", *sample_table(rows), ""]))
    counts = {}
    for row in rows:
        counts[row["verdict"]] = counts.get(row["verdict"], 0) + 1
    print("figures: " + ", ".join(f"{count} {verdict}" for verdict, count in sorted(counts.items())))
    for row in rows:
        if row["verdict"] in ("OUTSIDE", "only old", "only new"):
            print(f"  {row['verdict']}: {row['bench']}/{row['point']} {row['figure']} "
                  f"{row['old']:.6g} -> {row['new']:.6g}")
    benches = bench_totals(times)
    for bench, (count, old, new) in benches.items():
        print(f"{bench:8s} {count:3d} runs {old:8.0f} s -> {new:8.0f} s ({old / new:.2f}x)")
    return 0 if "OUTSIDE" not in counts else 2


if __name__ == "__main__":
    sys.exit(main())
