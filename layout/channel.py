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
WIDTH = 55.0
GAP = 0.5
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
x_csa = WIDTH - SIZE["krum"][0] - GAP_PLATES - SIZE["csa"][0]
UPRIGHT, UPSIDE_DOWN, TURNED = pya.DTrans.R0, pya.DTrans.M0, pya.DTrans.R270
PLACES = {
    "tdac": (0.0, 0.0, UPSIDE_DOWN),
    "disc": (0.0, SIZE["tdac"][1] + GAP, TURNED),
    "csa": (x_csa, 0.0, UPRIGHT),
    "krum": (WIDTH - SIZE["krum"][0], 0.0, UPRIGHT),
    "bias": (WIDTH - SIZE["bias"][0], max(SIZE["csa"][1], SIZE["krum"][1]) + GAP, UPRIGHT),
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
# Every net of spice/channel.spice between blocks, the bump net first.
# CSA's FB is its feedback plate on Metal5: bring it down to Metal4.
fb_metal, fb_x, fb_y = pins["csa"]["FB"]
via(fb_x, fb_y, "m4", "m5")
pins["csa"]["FB"] = ("m4", fb_x, fb_y)

NETS = [
    ("IN", [("csa", "IN"), ("krum", "IN")]),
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
only = os.environ.get("NETS")
# Keep every later wire 0.5 um clear of IN on every layer: no other net runs
# beside, over or under the bump wire.
keep_out = None
for net, ends in NETS:
    if only and net not in only.split(","):
        continue
    router.route(net, [pins[cell][name] for cell, name in ends], width=WIDTH.get(net, 0.3),
                 keep_out=keep_out)
    if net == "IN":
        bump = pya.Region()
        for name in router.owner:
            for owner, region in router.owner[name]:
                if owner == "IN":
                    bump += region
        bump = bump.sized(int(0.5 / ly.dbu))
        keep_out = {name: bump for name in router.owner}
router.close_notches([net for net, ends in NETS])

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
