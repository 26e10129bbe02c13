"""README results table from a sign-off run."""

import csv
import re
import sys
import tomllib
from pathlib import Path

# configurations whose rows the table shows, and where a sign-off run leaves their figures
CONFIGS = [
    (Path("signoff/albpixelfront.toml"), Path("build/signoff/albpixelfront/spec/values.csv")),
    (Path("signoff/headroom.toml"), Path("build/signoff/headroom/spec/values.csv")),
]
PENDING = Path("signoff/pending")
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


class ResultsError(RuntimeError):
    """The run's figures cannot make the table."""


def read_values(path):
    """{row: [(where, value, netlist)]} from the sign-off's values.csv."""
    try:
        with open(path, newline="") as stream:
            # a record's copy opens with a line that names its generator
            table = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from error
    if not table or not {"row", "where", "value", "netlist"} <= set(table[0]):
        raise ResultsError(f"{path} has no figures")
    found = {}
    for entry in table:
        if None in entry.values() or None in entry:
            raise ResultsError(f"{path}: row {entry.get('row')} has {'too few' if None in entry.values() else 'too many'} fields")
        try:
            value = float(entry["value"])
        except ValueError as error:
            raise ResultsError(f"{path}: row {entry['row']} has no number") from error
        found.setdefault(entry["row"], []).append((entry["where"], value, entry["netlist"]))
    return found


def load_specs(path, seen=()):
    """Rows of a configuration and of what it includes, included first."""
    if path in seen:
        raise ResultsError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from error
    specs = load_specs(Path(data["include"]), (*seen, path)) if "include" in data else []
    return specs + data.get("spec", [])


def pending_keys(path):
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0].rsplit(":", 1)[-1])
    return keys


def margin(spec, value):
    bars = [sign * (value - spec[side]) for side, sign in (("min", 1), ("max", -1)) if side in spec]
    return min(bars) if bars else 0.0


# the model's own figure for a row, printed by the model bench at each corner
MODEL_FIGURES = {
    "enc": "enc_model_e", "enc_typ_stretch": "enc_model_e",
    "t_fire": "t_fire_ns", "t_fire_typ": "t_fire_ns", "tot_leakage": "leak_shift_pct",
}
SCHEMATIC = Path("docs/records/schematic.csv")
MODEL_LOGS = Path("build/signoff/albpixelfront/spec/model")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def model_values(folder):
    """{figure: [(corner, value)]} from the model bench's logs of a sign-off run."""
    found = {}
    logs = sorted(Path(folder).glob("*/command.log"))
    if not logs:
        raise ResultsError(f"{folder}: no model bench logs")
    for log in logs:
        for line in log.read_text().splitlines():
            if match := FIGURE.match(line.strip()):
                try:
                    found.setdefault(match.group(1), []).append((log.parent.name, float(match.group(2))))
                except ValueError as error:
                    raise ResultsError(f"{log}: {line.strip()!r} has no number") from error
    return found


def _cell(spec, found):
    """'tt / worst (where)' of [(where, value)], worst by the row's bars."""
    if not found:
        return ""
    typical = [value for where, value in found if where.split(",")[0].split()[0] == "tt"]
    where, worst = min(found, key=lambda item: margin(spec, item[1]))
    return (f"{typical[0]:.4g} / " if len(typical) == 1 else "") + f"{worst:.4g} ({where})"


def rows(specs, values, pending, schematic=None, model=None):
    """One table row a specification row: its limit; the model's, the
    schematic's and the extracted figure, each at tt and at its worst; and
    the status of the sign-off figure."""
    schematic, model = schematic or {}, model or {}
    lines = ["| row | limit | model: tt / worst | schematic: tt / worst | extracted: tt / worst | status |",
             "|---|---|---|---|---|---|"]
    for spec in specs:
        name, unit = spec["name"], spec.get("unit", "")
        limit = " and ".join(f"{word} {spec[side]:g}" for side, word in (("min", "at least"), ("max", "at most")) if side in spec) or "reported"
        found = values.get(name, [])
        columns = {"model": [], "schematic": [(w, v) for w, v, _ in schematic.get(name, [])], "extracted": []}
        kind = "model" if spec.get("figure", "").startswith("model.") else None
        for where, value, netlist in found:
            columns[kind or ("schematic" if netlist == "schematic" else "extracted")].append((where, value))
        if name in MODEL_FIGURES:
            columns["model"] = model.get(MODEL_FIGURES[name], [])
        cells = " | ".join(_cell(spec, columns[key]) for key in ("model", "schematic", "extracted"))
        if not found:
            status = "pending, not built yet" if name in pending else "not measured"
            lines.append(f"| {name} | {limit} {unit} | {cells} | {status} |")
            continue
        where, worst, netlist = min(found, key=lambda item: margin(spec, item[1]))
        met = margin(spec, worst) >= 0
        word = "reported" if limit == "reported" else "met" if met else "missed"
        status = word + (" (stretch)" if spec.get("stretch") and word != "reported" else "")
        if not met and name in pending:
            status += ", pending"
        lines.append(f"| {name} | {limit} {unit} | {cells} | {status} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    readme = Path(argv[0]) if argv else Path("README.md")
    run = argv[1] if len(argv) > 1 else "signoff run signoff/albpixelfront.toml"
    try:
        specs, values = [], {}
        for config, path in CONFIGS:
            specs += load_specs(config)
            values.update(read_values(path))
        table = rows(specs, values, pending_keys(PENDING), read_values(SCHEMATIC), model_values(MODEL_LOGS))
        text = readme.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise ResultsError(f"{readme} needs one {BEGIN} and one {END}")
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: error: {error}", file=sys.stderr)
        return 1
    block = (f"{BEGIN}\nGenerated by `python3 -m albpixelfront.results` from {run}; "
             "do not edit by hand.\n\n" + table + f"\n{END}")
    readme.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))
    print(f"results: wrote {readme}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
