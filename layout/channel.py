# Pixel channel layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block, LAYERS  # noqa: E402
from routing import Router  # noqa: E402

block = Block("channel")
(ly, top, layer, box, hline, vline, via, poly_contact, pin, pcell, shapes_of,
 Placed, tower) = block.names()

PIN_LAYERS = {(8, 2): "m1", (10, 2): "m2", (30, 2): "m3", (50, 2): "m4", (67, 2): "m5"}

# ---------------------------------------------------------------- floorplan
# The DAC at the left, upside down so that its TA and TB buses face the
# discriminator, turned on its side over it with its input towards the CSA;
# the CSA next, with its output and IN facing the Krummenacher cell on the
# right; the bias block over the CSA and the Krummenacher cell, reaching
# left beside the discriminator.
CHANNEL_WIDTH = 55.0
GAP_TAPS = 0.21       # the discriminator over the DAC: tap to tap
GAP_IMPLANTS = 0.3    # the bias block over the Krummenacher cell: their tap implants 0.31 um apart
GAP_PLATES = 0.8      # the CSA's and the Krummenacher cell's top plates 1.64 um apart


def read(name):
    """build/gds/NAME.gds as a layout, and its size."""
    path = f"build/gds/{name}.gds"
    if not os.path.exists(path):
        raise SystemExit(f"channel: {path} is missing; draw the blocks first (make layout)")
    source = pya.Layout()
    source.read(path)
    return source


SOURCES = {name: read(name) for name in ("bias", "csa", "krum", "disc", "tdac")}
SIZE = {name: (source.top_cell().dbbox().width(), source.top_cell().dbbox().height())
        for name, source in SOURCES.items()}
PLATE_LAYERS = {(67, 0), (36, 0), (126, 0), (125, 0), (129, 0)}    # Metal5, MIM, TopMetal1 and their vias


def below_plates(name):
    """Height of NAME's shapes under its capacitor plates: what the block above must clear."""
    source = SOURCES[name]
    source_top = source.top_cell()
    height = 0.0
    for index in source.layer_indexes():
        info = source.get_info(index)
        if (info.layer, info.datatype) in PLATE_LAYERS:
            continue
        shapes = pya.Region(source_top.begin_shapes_rec(index))
        if not shapes.is_empty():
            height = max(height, shapes.bbox().to_dtype(source.dbu).top - source_top.dbbox().bottom)
    return height


x_csa = CHANNEL_WIDTH - SIZE["krum"][0] - GAP_PLATES - SIZE["csa"][0]
UPRIGHT, UPSIDE_DOWN, TURNED = pya.DTrans.R0, pya.DTrans.M0, pya.DTrans.R270
PLACES = {
    "tdac": (0.0, 0.0, UPSIDE_DOWN),
    "disc": (0.0, SIZE["tdac"][1] + GAP_TAPS, TURNED),
    "csa": (x_csa, 0.0, UPRIGHT),
    "krum": (CHANNEL_WIDTH - SIZE["krum"][0], 0.0, UPRIGHT),
    # over the Krummenacher cell's top plate band, which holds Metal5 alone
    "bias": (CHANNEL_WIDTH - SIZE["bias"][0], max(SIZE["csa"][1], below_plates("krum")) + GAP_IMPLANTS, UPRIGHT),
}


def place(name, x, y, orientation):
    """Put NAME, turned or mirrored as asked, with its lower-left corner at (x, y); its pins in channel coordinates."""
    source = SOURCES[name]
    source_top = source.top_cell()
    cell = ly.create_cell(name)
    cell.copy_tree(source_top)
    rotation = pya.DTrans(orientation)
    extent = cell.dbbox().transformed(rotation)
    trans = pya.DTrans(pya.DVector(x - extent.left, y - extent.bottom)) * rotation
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    pins = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        metal = PIN_LAYERS.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in source_top.shapes(index).each():
            if shape.is_text():
                point = trans * (pya.DPoint() + shape.text.trans.disp.to_dtype(source.dbu))
                pins[shape.text.string] = (metal, round(point.x, 3), round(point.y, 3))
    print(f"place {name} at ({x:.2f}, {y:.2f}) {rotation}: "
          f"{extent.width():.2f} x {extent.height():.2f} um")
    return pins


pins = {name: place(name, *where) for name, where in PLACES.items()}

# ---------------------------------------------------------------- nets
# Every net of spice/channel.spice between blocks: IN drawn first, the rest routed.
# CSA's FB is its feedback plate on Metal5: bring it down to Metal4.
fb_metal, fb_x, fb_y = pins["csa"]["FB"]
via(fb_x, fb_y, "m4", "m5")
pins["csa"]["FB"] = ("m4", fb_x, fb_y)

NETS = [
    ("csaout", [("csa", "OUT"), ("csa", "FB"), ("krum", "OUT"), ("disc", "INP")]),
    ("bo", [("csa", "BO"), ("csa", "CG")]),
    ("ta", [("disc", "TA"), ("tdac", "TA")]),
    ("tb", [("disc", "TB"), ("tdac", "TB")]),
    ("OUT", [("disc", "OUT"), ("krum", "HOLD")]),
    ("vbp", [("bias", "VBP"), ("csa", "VBP")]),
    ("vbpb", [("bias", "VBPB"), ("csa", "VBPB")]),
    ("vbnk", [("bias", "VBNK"), ("krum", "VBNK")]),
    ("vbnd", [("bias", "VBND"), ("disc", "VBND")]),
    ("vbpd", [("bias", "VBPD"), ("tdac", "VBPD")]),
    ("VSS", [("bias", "VSS"), ("csa", "VSS"), ("krum", "VSS"), ("disc", "VSS"), ("tdac", "VSS")]),
    ("VDD", [("bias", "VDD"), ("csa", "VDD"), ("krum", "VDD"), ("disc", "VDD"), ("tdac", "VDD")]),
]
WIDTH = {"VSS": 0.5, "VDD": 0.5}

extent = top.dbbox()
# keep every wire inside the blocks' outline
router = Router(block, extent)

# ---------------------------------------------------------------- IN
# The bump net runs on Metal3 straight across from the CSA's input tower to
# the Krummenacher cell's diode stripe, level with the tower. Grounded metal
# lines it: Metal3 lines beside it, a Metal2 sheet under it, and a Metal4
# sheet over it, which also keeps it from Cf's output plate overhead. The
# shields reach ground through the CSA's substrate-tap strip.
_, x_in, y_in = pins["csa"]["IN"]
_, x_bump, y_bump = pins["krum"]["IN"]
bump_stripe = router.layer_region("m1").interacting(
    pya.Region(pya.DBox(x_bump - 0.01, y_bump - 0.01, x_bump + 0.01, y_bump + 0.01).to_itype(ly.dbu)))
if bump_stripe.is_empty() or not bump_stripe.bbox().to_dtype(ly.dbu).contains(pya.DPoint(x_bump, y_in)):
    raise SystemExit(f"channel: the Krummenacher cell's IN stripe does not reach y = {y_in}")
via(x_bump, y_in, "m1", "m3")
hline("m3", x_in - 0.15, x_bump + 0.15, y_in)
router.note("IN", "m3", x_in - 0.15, y_in - 0.15, x_bump + 0.15, y_in + 0.15)
for name, half in (("m1", 0.15), ("m2", 0.19)):
    router.note("IN", name, x_bump - half, y_in - half, x_bump + half, y_in + half)
router.note("IN", "m2", x_in - 0.19, y_in - 0.19, x_in + 0.19, y_in + 0.19)
router.note("IN", "m4", x_in - 0.19, y_in - 0.19, x_in + 0.19, y_in + 0.19)
print(f"route IN: drawn, {x_bump - x_in:.1f} um of wire on m3 between grounded m2, m3 and m4")

SIDE = 0.54                          # shield line centres from the wire's: 0.24 um apart
shield_left = x_in + 0.19 + 0.25     # clear of the tower's pads
shield_right = x_bump - 0.4          # clear of the stripe's via pads
# the Metal2 sheet starts clear of the CSA's n1 track, where that crosses
tracks = [b.right for b in (polygon.bbox().to_dtype(ly.dbu) for polygon in router.layer_region("m2").each())
          if b.left < shield_left + 1.5 and b.right > shield_left and b.bottom < y_in < b.top
          and not b.contains(pya.DPoint(x_in, y_in))]
sheet_left = max(tracks, default=shield_left - 0.26) + 0.26
for offset in (-SIDE, SIDE):
    hline("m3", shield_left, shield_right, y_in + offset)
sheet_right = shield_right - 0.15     # the Metal4 sheet clear of the Ckg tower's pad
box("m4", shield_left, y_in - SIDE - 0.15, sheet_right, y_in + SIDE + 0.15)
box("m2", sheet_left, y_in - SIDE - 0.15, shield_right - 0.05, y_in + SIDE + 0.15)
# vias between the layers about every micrometre, on the 5 nm grid
first, last = shield_left + 0.15, sheet_right - 0.15
steps = max(1, int((last - first) // 1.0))
for k in range(steps + 1):
    x = round((first + k * (last - first) / steps) / 0.005) * 0.005
    for offset in (-SIDE, SIDE):
        y = round((y_in + offset) / 0.005) * 0.005
        block.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if sheet_left + 0.15 < x:
            block.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
# down to the CSA's tap strip, which carries VSS
_, x_tap, _ = pins["csa"]["VSS"]
for offset in (-SIDE, SIDE):
    via(x_tap, y_in + offset, "m1", "m2")

only = os.environ.get("NETS")
# Keep every later wire 0.5 um clear of IN on every layer: no other net runs
# beside, over or under the bump wire.
bump = pya.Region()
for name in router.owner:
    for owner, region in router.owner[name]:
        if owner == "IN":
            bump += region
bump = bump.sized(int(0.5 / ly.dbu))
keep_out = {name: bump for name in router.owner}
for net, ends in NETS:
    if only and net not in only.split(","):
        continue
    router.route(net, [pins[cell][name] for cell, name in ends], width=WIDTH.get(net, 0.3),
                 keep_out=keep_out)
router.close_notches(["IN"] + [net for net, ends in NETS])

# ---------------------------------------------------------------- ports
# Label each port of the channel on its block pin's metal, in the top cell.
PORTS = {
    "IN": ("csa", "IN"), "OUT": ("disc", "OUT"), "VDD": ("bias", "VDD"), "VSS": ("bias", "VSS"),
    "IREF": ("bias", "IREF"), "VREF": ("krum", "VREF"), "VTHR": ("disc", "INN"),
    "T3": ("tdac", "T3"), "T2": ("tdac", "T2"), "T1": ("tdac", "T1"), "T0": ("tdac", "T0"),
}
for port, (cell, name) in PORTS.items():
    metal, x, y = pins[cell][name]
    pin(port, metal, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

block.write()
