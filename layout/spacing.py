# Wide-metal spacing of the drawn cells
#
# The kit's rules M1.e and M1.f (Metal1) and Mn.e and Mn.f (Metal2 to
# Metal5): a line wider than w beside another line over a run longer than
# c must keep a space s. The values are read from the kit's own rule table.
#
# The kit's KLayout deck, which signoff's drc check runs, measures each of
# these as the separation between the metal and its wide part, with
# KLayout's default shielding, which can hide a pair of two wide lines: two
# 12.32 x 10.195 um Metal5 plates 0.22 um apart give no M5.e or M5.f from
# the deck, and both from the same separation without shielding (the
# planted fault tests/faults/csa_filter_plates_close.patch). This script
# makes that separation without shielding, on the flattened, merged metal
# of each cell named, and fails on any pair.
#
#   klayout -zz -rd cells="csa krum channel" -r layout/spacing.py
import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, METALS  # noqa: E402

TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def stop(message):
    """End with a failing exit status: KLayout takes SystemExit("text") as success."""
    print(f"spacing: {message}", file=sys.stderr)
    raise SystemExit(1)


def rule_values():
    """The kit's (space, width, run) in um for each rule prefix and letter."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TABLE)
    if not os.path.exists(path):
        stop(f"the kit's rule table {path} is missing")
    with open(path) as handle:
        table = json.load(handle)
    flat = {}

    def walk(node):
        if isinstance(node, dict):
            for key, value in node.items():
                if isinstance(value, (int, float)):
                    flat[key] = float(value)
                else:
                    walk(value)
    walk(table)
    values = {}
    for prefix in ("M1", "Mn"):
        for letter in ("e", "f"):
            keys = [f"{prefix}_{letter}", f"{prefix}_{letter}_w", f"{prefix}_{letter}_cr"]
            missing = [key for key in keys if key not in flat]
            if missing:
                stop(f"the kit's rule table has no {', '.join(missing)}")
            values[(prefix, letter)] = tuple(flat[key] for key in keys)
    return values


def misses(path, values):
    """Each pair closer than its rule allows in the GDS at PATH: (rule, space, x, y, least)."""
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu
    found = []
    drawn = 0
    for name in METALS:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        metal = pya.Region(top.begin_shapes_rec(index))
        metal.merge()
        drawn += 0 if metal.is_empty() else 1
        prefix = "M1" if name == "m1" else "Mn"
        for letter in ("e", "f"):
            space, width, run = values[(prefix, letter)]
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = metal.separation_check(wide, round(space / dbu), False, pya.Metrics.Euclidian, None,
                                           round(run / dbu) + 1, None, False)
            seen = set()
            for pair in pairs.each():
                box = pair.bbox()
                if (box.left, box.bottom, box.right, box.top) in seen:
                    continue
                seen.add((box.left, box.bottom, box.right, box.top))
                centre = box.center()
                found.append((f"M{name[-1]}.{letter}", pair.distance() * dbu,
                              centre.x * dbu, centre.y * dbu, space))
    if not drawn:
        stop(f"{path} holds no metal on Metal1 to Metal5: not a drawn cell")
    return found


names = (globals().get("cells") or os.environ.get("CELLS") or "").split()
if not names:
    stop('give the cells with -rd cells="NAME ..."')
values = rule_values()
failed = False
for cell in names:
    gds = f"build/gds/{cell}.gds"
    if not os.path.exists(gds):
        stop(f"{gds} is missing; run make layout first")
    found = misses(gds, values)
    for rule, space, x, y, least in sorted(found):
        print(f"spacing {cell}: {rule}: {space:.3f} um at ({x:.3f}, {y:.3f}), at least {least} um")
    if found:
        failed = True
    else:
        print(f"spacing {cell}: no pair closer than M1.e, M1.f, Mn.e or Mn.f allows")
if failed:
    stop("wide-metal spacing missed, above")
