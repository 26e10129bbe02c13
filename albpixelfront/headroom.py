"""Headroom table of the channel over corners."""

import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/headroom.toml"
FOLDER = Path("build/signoff/headroom.sim.headroom/spec/headroom")
# the locked corners, then fast devices hot, which no locked corner covers
RUNS = [
    ("tt", 27, ["--corner", "tt", "--at", "temp=27", "--at", "vdd=1.2"]),
    ("slow_cold", 0, ["--corner", "slow_cold", "--at", "temp=0", "--at", "vdd=1.08"]),
    ("slow_hot", 70, ["--corner", "slow_hot", "--at", "temp=70", "--at", "vdd=1.08"]),
    ("fast_cold", 0, ["--corner", "fast_cold", "--at", "temp=0", "--at", "vdd=1.32"]),
    ("fast_hot (ff, 1.32 V, 70 C)", 70, ["--corner", "fast_cold", "--at", "temp=70", "--at", "vdd=1.32"]),
    ("fast_hot_low (ff, 1.08 V, 70 C)", 70, ["--corner", "fast_cold", "--at", "temp=70", "--at", "vdd=1.08"]),
]
LINE = re.compile(r"^(node|vds|vdss|vgt) (\S+) =\s*(\S*)\s*$")
WINDOW_V = 0.1                  # Krummenacher tail below the return device's drain
FLOOR_V = 0.05                  # baseline above the output floor
STRONG_V = 0.05                 # Vds beyond Vdsat in strong inversion
MARGIN_V = 0.03                 # least Vds beyond the saturation bar
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


class HeadroomError(RuntimeError):
    """The headroom bench did not give its table."""


def margin(vds, vdss, vgt, celsius):
    """Vds beyond what saturation needs: 4 UT in weak inversion, Vdsat + 50 mV in strong."""
    if vgt < 0:
        return vds - 4 * BOLTZMANN_OVER_Q * (celsius + 273.15)
    return vds - vdss - STRONG_V


def parse(text, celsius):
    """({node: V}, {device: V of margin}) from the echo lines of the headroom bench."""
    nodes, devices = {}, {}
    for line in text.splitlines():
        if match := LINE.match(line.strip()):
            kind, name, value = match.groups()
            try:
                number = float(value)
            except ValueError as error:
                raise HeadroomError(f"{kind} {name} has no value: {value!r}") from error
            if kind == "node":
                nodes[name] = number
            else:
                devices.setdefault(name, {})[kind] = number
    if not {"in", "krum_f", "krum_tail"} <= set(nodes) or not devices:
        raise HeadroomError("the log has no headroom table")
    if lacking := [name for name, parts in devices.items() if len(parts) != 3]:
        raise HeadroomError(f"devices without Vds, Vdsat and Vgs - Vth: {', '.join(lacking)}")
    margins = {name: margin(parts["vds"], parts["vdss"], parts["vgt"], celsius) for name, parts in devices.items()}
    if not re.search(r"(?m)^(?:[a-z]+\d+\.)?op_ok\s*=\s*1(\.0*(e\+0+)?)?\s*$", text):
        raise HeadroomError("the operating-point check did not pass")
    return nodes, margins


def figures(nodes, margins):
    """The headroom bench's judged figures, in volts."""
    worst = min(margins, key=margins.get)
    return {
        "window_v": nodes["krum_f"] - nodes["krum_tail"],
        "floor_margin_v": nodes["csaout"] - nodes["output_floor"],
        "margin_min_v": margins[worst],
    }, worst


def post():
    """Figures of one headroom run, from its log in SIGNOFF_DIR."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
        nodes, margins = parse((folder / "run.log").read_text(), celsius)
    except KeyError as error:
        print(f"headroom: error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (HeadroomError, OSError, ValueError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1
    values, worst = figures(nodes, margins)
    print(f"headroom: least margin on {worst}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


def simulate(arguments, celsius):
    command = ["signoff", "sim", CONFIG, "headroom", *arguments]
    print("headroom: " + " ".join(command), file=sys.stderr, flush=True)
    # a missed row makes signoff sim exit non-zero; the table shows it in bold
    subprocess.run(command, check=False, stdout=subprocess.DEVNULL)
    logs = sorted(FOLDER.glob("*/run.log"))
    if len(logs) != 1:
        raise HeadroomError(f"expected one run log under {FOLDER}, found {len(logs)}")
    return parse(logs[0].read_text(), celsius)


def table(results):
    names = [name for name, _ in results]
    lines = ["| node (V) | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for node in results[0][1][0]:
        lines.append(f"| {node} | " + " | ".join(f"{nodes[node]:.3f}" for _, (nodes, _) in results) + " |")
    lines.append("| F less Krummenacher tail | " + " | ".join(
        _flag(nodes["krum_f"] - nodes["krum_tail"], WINDOW_V) for _, (nodes, _) in results) + " |")
    lines.append("| baseline less output floor | " + " | ".join(
        _flag(nodes["csaout"] - nodes["output_floor"], FLOOR_V) for _, (nodes, _) in results) + " |")
    lines += ["", "| Vds beyond saturation (V) | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for device in results[0][1][1]:
        lines.append(f"| {device} | " + " | ".join(_flag(margins[device], MARGIN_V) for _, (_, margins) in results) + " |")
    return "\n".join(lines)


def _flag(value, bar):
    return f"{value:.3f}" if value >= bar else f"**{value:.3f}**"


def revision():
    """The commit the table was made from, marked when the tree differs from it."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "an untracked tree"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--post"]:
        return post()
    target = Path(argv[0]) if argv else Path("docs/headroom.md")
    try:
        results = [(name, simulate(arguments, celsius)) for name, celsius, arguments in RUNS]
    except (HeadroomError, subprocess.CalledProcessError, OSError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1
    target.write_text(
        "# Operating-point headroom\n\n"
        "Generated by `make headroom` (`python3 -m albpixelfront.headroom`) from the bench\n"
        f"benches/headroom.sp on the schematic of commit {revision()}; do not edit by hand.\n"
        f"Bold figures are below their bar: {WINDOW_V} V for the Krummenacher tail under F, the return device's drain, {FLOOR_V} V for the\n"
        "baseline over the output floor, and for each device the Vds that saturation\n"
        f"needs, 4 UT in weak inversion (Vgs under Vth) or Vdsat + {STRONG_V} V in strong, with\n"
        f"{MARGIN_V} V to spare.\n"
        "The last two columns are fast devices at 70 C, which no locked corner covers.\n\n"
        + table(results) + "\n")
    print(f"headroom: wrote {target}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
