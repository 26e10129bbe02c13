# Pixel channel layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block, METALS  # noqa: E402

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


def fail(message):
    """Stop the build with MESSAGE. KLayout 0.30 takes SystemExit with a text as success, silently; a
    number makes the exit status."""
    print(f"channel: {message}", file=sys.stderr)
    raise SystemExit(1)


def read(name):
    """build/gds/NAME.gds as a layout, and its size."""
    path = f"build/gds/{name}.gds"
    if not os.path.exists(path):
        fail(f"{path} is missing; draw the blocks first (make layout)")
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

# the blocks' own metal, flattened and merged, before any wire is drawn
BLOCKS = {}
for _name in METALS:
    BLOCKS[_name] = pya.Region(top.begin_shapes_rec(layer[_name]))
    BLOCKS[_name].merge()


# ---------------------------------------------------------------- drawing calls
# Each net is drawn as straight pieces on named metals and via stacks, and
# the shapes are kept by net: the checks at the end find a wire that touches
# another net or a block shape it does not land on.
WIRES = {}       # net: metal: Region
LANDINGS = {}    # net: metal: Region of small boxes where the net meets a block
LENGTH = {}      # net: metal: um of wire


def dbox(x1, y1, x2, y2):
    return pya.Region(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(ly.dbu))


def keep(net, metal, x1, y1, x2, y2):
    WIRES.setdefault(net, {}).setdefault(metal, pya.Region())
    WIRES[net][metal] += dbox(x1, y1, x2, y2)


def piece(net, metal, x1, y1, x2, y2):
    box(metal, x1, y1, x2, y2)
    keep(net, metal, x1, y1, x2, y2)


def run(net, metal, points, width=0.2):
    """A wire on METAL through POINTS, each leg straight; corners filled by the legs' square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            fail(f"the {net} wire on {metal} bends between ({x1}, {y1}) and ({x2}, {y2})")
        piece(net, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        LENGTH.setdefault(net, {}).setdefault(metal, 0.0)
        LENGTH[net][metal] += abs(x2 - x1) + abs(y2 - y1)


def stack(net, x, y, lower, upper):
    """Vias from LOWER up to UPPER at (x, y), with the pads that drawing.via draws."""
    via(x, y, lower, upper)
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        half = 0.19 if first < index < last else 0.15
        keep(net, METALS[index], x - half, y - half, x + half, y + half)


def shape(cell, name, metal=None):
    """The merged block shape under a pin's label, on the pin's metal or on METAL."""
    pin_metal, x, y = pins[cell][name]
    found = BLOCKS[metal or pin_metal].interacting(dbox(x - 0.01, y - 0.01, x + 0.01, y + 0.01))
    if found.is_empty():
        fail(f"no {metal or pin_metal} under {cell}'s {name} label at ({x}, {y})")
    return found


def extent(cell, name):
    return shape(cell, name).bbox().to_dtype(ly.dbu)


def land(net, cell, name, x, y, metal=None):
    """Check that the wire's end (x, y) lies on the pin's shape; fail loudly if the block has moved it."""
    pin_metal = metal or pins[cell][name][0]
    probe = dbox(x - 0.05, y - 0.05, x + 0.05, y + 0.05)
    if (shape(cell, name, metal) & probe).area() != probe.area():
        fail(f"the {net} wire lands at ({x:.3f}, {y:.3f}) on {cell}'s {name} pin ({pin_metal}), "
             f"but the pin's shape does not reach there: {cell} has changed")
    for index in METALS:
        LANDINGS.setdefault(net, {}).setdefault(index, pya.Region())
        LANDINGS[net][index] += probe


def snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------- IN
# The bump net runs on Metal3 straight across from the CSA's input tower to
# the Krummenacher cell's diode stripe, level with the tower, 0.2 um wide
# for the least plate area. Grounded metal lines it: Metal3 lines beside it,
# a Metal2 sheet under it, and a Metal4 sheet over it, which also keeps it
# from Cf's output plate overhead. The shields reach ground through the
# CSA's substrate-tap strip.
_, x_in, y_in = pins["csa"]["IN"]
_, x_bump, _ = pins["krum"]["IN"]
land("IN", "csa", "IN", x_in, y_in)
land("IN", "krum", "IN", x_bump, y_in)
stack("IN", x_bump, y_in, "m1", "m3")
run("IN", "m3", [(x_in, y_in), (x_bump, y_in)])

SIDE = 0.8                           # shield lines 0.55 um clear of the wire: wider adds little
shield_left = x_in + 0.19 + 0.25     # clear of the tower's pads
shield_right = x_bump - 0.4          # clear of the stripe's via pads
# the Metal2 sheet starts clear of the CSA's n1 track, where that crosses
tracks = [b.right for b in (polygon.bbox().to_dtype(ly.dbu) for polygon in BLOCKS["m2"].each())
          if b.left < shield_left + 1.5 and b.right > shield_left and b.bottom < y_in < b.top
          and not b.contains(pya.DPoint(x_in, y_in))]
sheet_left = max(tracks, default=shield_left - 0.26) + 0.26
for offset in (-SIDE, SIDE):
    run("VSS", "m3", [(shield_left + 0.15, y_in + offset), (shield_right - 0.15, y_in + offset)], width=0.3)
sheet_right = shield_right - 0.15     # the Metal4 sheet clear of the Ckg tower's pad
piece("VSS", "m4", shield_left, y_in - SIDE - 0.15, sheet_right, y_in + SIDE + 0.15)
piece("VSS", "m2", sheet_left, y_in - SIDE - 0.15, shield_right - 0.05, y_in + SIDE + 0.15)
# vias between the layers about every micrometre, on the 5 nm grid
first, last = shield_left + 0.15, sheet_right - 0.15
steps = max(1, int((last - first) // 1.0))
for k in range(steps + 1):
    x = snap(first + k * (last - first) / steps)
    for offset in (-SIDE, SIDE):
        y = snap(y_in + offset)
        block.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if sheet_left + 0.15 < x:
            block.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
# down to the CSA's tap strip, which carries VSS
_, x_tap, _ = pins["csa"]["VSS"]
for offset in (-SIDE, SIDE):
    land("VSS", "csa", "VSS", x_tap, snap(y_in + offset))
    stack("VSS", x_tap, snap(y_in + offset), "m1", "m2")

# Three Metal3 columns in the gap between the CSA and the Krummenacher
# cell, under the IN shield: VSS down the CSA's tap strip, vbp, csaout.
X_GAP = {"VSS": snap(x_tap), "vbp": snap(x_tap + 0.53), "csaout": snap(x_tap + 1.28)}

# ---------------------------------------------------------------- csaout
# The amplifier output feeds Cf's output plate, the Krummenacher followers
# and the discriminator. Its wiring slows the amplifier, so each leg runs as
# short as the blocks allow, 0.2 um wide and away from IN; the FB and
# discriminator legs leave the output bar under its label.
_, x_out, y_out = pins["csa"]["OUT"]
land("csaout", "csa", "OUT", x_out, y_out)
stack("csaout", x_out, y_out, "m1", "m3")
# FB, Cf's plate on Metal5, overhangs the output fingers: east and up on
# Metal3 to a via stack just inside its lower edge, under the IN shield's
# sheets.
fb = extent("csa", "FB")
x_fb, y_fb = snap(fb.left + 0.6), snap(fb.bottom + 0.15)
land("csaout", "csa", "FB", x_fb, y_fb)
run("csaout", "m3", [(x_out, y_out), (x_fb, y_out), (x_fb, y_fb)])
stack("csaout", x_fb, y_fb, "m3", "m5")
# The discriminator: west on Metal3 and up on Metal4 1 um clear of the IN
# tower, on Metal5 from above IN's top-metal tab, then west along the strip
# between the CSA and the bias block, where nothing lies below, to the foot
# of the discriminator's INP line. Metal5 sits highest over the substrate;
# the DAC buses come down west of INP.
inp = extent("disc", "INP")
x_rise, y_m5 = x_out - 1.07, snap(y_in + 1.15)
x_inp, y_corridor = pins["disc"]["INP"][1], snap(SIZE["csa"][1] + 0.24)
land("csaout", "disc", "INP", x_inp, inp.bottom + 0.05)
run("csaout", "m3", [(x_out, y_out), (x_rise, y_out)])
stack("csaout", x_rise, y_out, "m3", "m4")
run("csaout", "m4", [(x_rise, y_out), (x_rise, y_m5)])
stack("csaout", x_rise, y_m5, "m4", "m5")
run("csaout", "m5", [(x_rise, y_m5), (x_rise, y_corridor), (x_inp, y_corridor)])
stack("csaout", x_inp, y_corridor, "m2", "m5")
# The followers: from the foot of the output's drain stripe east on Metal2,
# 0.3 um under the booster's BO pad, to the east column of the gap, down it
# on Metal3 and east on Metal2 onto the Krummenacher cell's OUT line on
# Metal3, 0.6 um under its top, where the VREF bus beside it is 0.8 um away.
bottom = extent("csa", "OUT").bottom
stripe_foot = (shape("csa", "OUT") & dbox(0, bottom, CHANNEL_WIDTH, bottom + 0.1)).bbox().to_dtype(ly.dbu)
x_stripe, y_stripe = snap(stripe_foot.center().x), snap(bottom + 0.15)
land("csaout", "csa", "OUT", x_stripe, y_stripe)
krum_out = extent("krum", "OUT")
x_follow, y_follow = pins["krum"]["OUT"][1], snap(krum_out.top - 0.75)
land("csaout", "krum", "OUT", x_follow, y_follow)
y_east = y_stripe - 0.2
stack("csaout", x_stripe, y_stripe, "m1", "m2")
run("csaout", "m2", [(x_stripe, y_stripe), (x_stripe, y_east), (X_GAP["csaout"], y_east)])
stack("csaout", X_GAP["csaout"], y_east, "m2", "m3")
run("csaout", "m3", [(X_GAP["csaout"], y_east), (X_GAP["csaout"], y_follow)])
stack("csaout", X_GAP["csaout"], y_follow, "m2", "m3")
run("csaout", "m2", [(X_GAP["csaout"], y_follow), (x_follow, y_follow)])
stack("csaout", x_follow, y_follow, "m2", "m3")

# ---------------------------------------------------------------- bo
# The booster output to the cascode gate, inside the CSA on Metal2 alone:
# east from the BO pad, then up to the CG pad.
_, x_bo, y_bo = pins["csa"]["BO"]
_, x_cg, y_cg = pins["csa"]["CG"]
land("bo", "csa", "BO", x_bo, y_bo)
land("bo", "csa", "CG", x_cg, y_cg)
run("bo", "m2", [(x_bo, y_bo), (x_cg, y_bo), (x_cg, y_cg)], width=0.3)

# ---------------------------------------------------------------- ta, tb
# Down from the foot of each discriminator bus line to the DAC's bus of the
# same name, on Metal4 over both blocks, which use no Metal4. TA steps 1 um
# west first, so that the two 8 um runs lie 1.8 um apart and load each
# other less.
for net, name, step in (("ta", "TA", -1.0), ("tb", "TB", 0.0)):
    line = extent("disc", name)
    x, y_top = pins["disc"][name][1], snap(line.bottom + 0.15)
    y_bus = pins["tdac"][name][2]
    land(net, "disc", name, x, y_top)
    land(net, "tdac", name, x + step, y_bus)
    stack(net, x, y_top, "m2", "m4")
    run(net, "m4", [(x, y_top), (x + step, y_top), (x + step, y_bus)])
    stack(net, x + step, y_bus, "m2", "m4")

# ---------------------------------------------------------------- OUT
# The discriminator's output to the Krummenacher cell's hold input, a
# digital edge kept away from csaout and IN: up from the east end of the
# OUT line on Metal4 and east over the bias bank, 3.9 um above the
# csaout strip; down on Metal2 at x = 41, across the bias lines, into the
# Krummenacher cell's top band; east there on Metal3 under its supply
# plate, and down to the west end of the HOLD line, which meets the
# channel's east edge.
Y_OUT_BIAS, X_OUT_DROP, Y_OUT_BAND = 28.3, 41.0, 25.0
out = extent("disc", "OUT")
x_rise_out, y_disc_out = snap(out.right - 0.15), pins["disc"]["OUT"][2]
land("OUT", "disc", "OUT", x_rise_out, y_disc_out)
hold = extent("krum", "HOLD")
_, _, y_hold = pins["krum"]["HOLD"]
x_hold_drop = snap(hold.left - 0.65)
land("OUT", "krum", "HOLD", hold.left + 0.05, y_hold)
stack("OUT", x_rise_out, y_disc_out, "m2", "m4")
run("OUT", "m4", [(x_rise_out, y_disc_out), (x_rise_out, Y_OUT_BIAS), (X_OUT_DROP, Y_OUT_BIAS)])
stack("OUT", X_OUT_DROP, Y_OUT_BIAS, "m2", "m4")
run("OUT", "m2", [(X_OUT_DROP, Y_OUT_BIAS), (X_OUT_DROP, Y_OUT_BAND)])
stack("OUT", X_OUT_DROP, Y_OUT_BAND, "m2", "m3")
run("OUT", "m3", [(X_OUT_DROP, Y_OUT_BAND), (x_hold_drop, Y_OUT_BAND), (x_hold_drop, y_hold)])
stack("OUT", x_hold_drop, y_hold, "m2", "m3")
run("OUT", "m2", [(x_hold_drop, y_hold), (hold.left + 0.05, y_hold)], width=0.3)

# ---------------------------------------------------------------- vbp
# From the foot of the bias block's VBP riser west on Metal3 over the bias
# bank, down the middle column of the gap, under the IN shield on Metal1
# (with the shield's grounded Metal2 sheet between it and IN), and on to the
# load filter's far resistor head.
vbp = extent("bias", "VBP")
x_vbp_riser, y_vbp = pins["bias"]["VBP"][1], snap(vbp.bottom + 0.15)
land("vbp", "bias", "VBP", x_vbp_riser, y_vbp)
_, x_vbp_head, y_vbp_head = pins["csa"]["VBP"]
land("vbp", "csa", "VBP", x_vbp_head, y_vbp_head)
y_under_low, y_under_high = snap(y_in - SIDE - 0.7), snap(SIZE["csa"][1] - 0.06)
stack("vbp", x_vbp_riser, y_vbp, "m3", "m4")
run("vbp", "m3", [(x_vbp_riser, y_vbp), (X_GAP["vbp"], y_vbp), (X_GAP["vbp"], y_under_high)])
stack("vbp", X_GAP["vbp"], y_under_high, "m1", "m3")
run("vbp", "m1", [(X_GAP["vbp"], y_under_high), (X_GAP["vbp"], y_under_low)], width=0.3)
stack("vbp", X_GAP["vbp"], y_under_low, "m1", "m3")
run("vbp", "m3", [(X_GAP["vbp"], y_under_low), (X_GAP["vbp"], y_vbp_head)])
stack("vbp", X_GAP["vbp"], y_vbp_head, "m2", "m3")
run("vbp", "m2", [(X_GAP["vbp"], y_vbp_head), (x_vbp_head, y_vbp_head)])
stack("vbp", x_vbp_head, y_vbp_head, "m1", "m2")

# ---------------------------------------------------------------- vbpb
# From the bias block's VBPB riser west on Metal3 over the bias bank, 0.9 um
# above vbp, and straight down through the CSA on Metal3 to the booster
# filter's far resistor head.
Y_VBPB = 27.3
vbpb = extent("bias", "VBPB")
x_vbpb_riser = snap(vbpb.left + 0.15)
land("vbpb", "bias", "VBPB", x_vbpb_riser, Y_VBPB)
_, x_vbpb_head, y_vbpb_head = pins["csa"]["VBPB"]
land("vbpb", "csa", "VBPB", x_vbpb_head, y_vbpb_head)
run("vbpb", "m3", [(x_vbpb_riser, Y_VBPB), (x_vbpb_head, Y_VBPB), (x_vbpb_head, y_vbpb_head)])
stack("vbpb", x_vbpb_head, y_vbpb_head, "m1", "m3")

# ---------------------------------------------------------------- vbpd
# From the bias block's VBPD line west on Metal3 over the bias bank, above
# vbpb, then down the gap beside the discriminator and over the DAC's right
# end to the east end of its VBPD track.
Y_VBPD = 27.9
_, x_vbpd_line, _ = pins["bias"]["VBPD"]
land("vbpd", "bias", "VBPD", x_vbpd_line, Y_VBPD)
track = extent("tdac", "VBPD")
x_vbpd_drop, y_vbpd_track = snap(track.right), pins["tdac"]["VBPD"][2]
land("vbpd", "tdac", "VBPD", track.right - 0.05, y_vbpd_track)
stack("vbpd", x_vbpd_line, Y_VBPD, "m2", "m3")
run("vbpd", "m3", [(x_vbpd_line, Y_VBPD), (x_vbpd_drop, Y_VBPD), (x_vbpd_drop, y_vbpd_track)])
stack("vbpd", x_vbpd_drop, y_vbpd_track, "m2", "m3")

# ---------------------------------------------------------------- vbnd
# From the west end of the bias block's VBND line straight west on Metal4,
# over the bias bank and the discriminator, to its VBND line.
_, x_vbnd_bias, y_vbnd = pins["bias"]["VBND"]
_, x_vbnd_disc, _ = pins["disc"]["VBND"]
land("vbnd", "bias", "VBND", x_vbnd_bias, y_vbnd)
land("vbnd", "disc", "VBND", x_vbnd_disc, y_vbnd)
stack("vbnd", x_vbnd_bias, y_vbnd, "m2", "m4")
run("vbnd", "m4", [(x_vbnd_bias, y_vbnd), (x_vbnd_disc, y_vbnd)])
stack("vbnd", x_vbnd_disc, y_vbnd, "m2", "m4")

# ---------------------------------------------------------------- vbnk
# From the foot of the bias block's east VBNK riser down on Metal2 into the
# Krummenacher cell's top band and west onto the top of the cell's VBNK
# riser.
bias_vbnk = extent("bias", "VBNK")
foot = (shape("bias", "VBNK") & dbox(bias_vbnk.right - 0.5, bias_vbnk.bottom, bias_vbnk.right,
                                     bias_vbnk.bottom + 0.5)).bbox().to_dtype(ly.dbu)
x_vbnk_bias, y_vbnk_bias = snap(foot.center().x), snap(foot.bottom + 0.15)
land("vbnk", "bias", "VBNK", x_vbnk_bias, y_vbnk_bias)
krum_vbnk = extent("krum", "VBNK")
top_end = (shape("krum", "VBNK") & dbox(0, krum_vbnk.top - 0.1, CHANNEL_WIDTH, krum_vbnk.top)).bbox().to_dtype(ly.dbu)
# the riser ends in a via stack from a gate pad; the wire joins that stack,
# under OUT's Metal3 band across the cell's top band
x_vbnk_krum, y_vbnk_krum = snap(top_end.left + 0.15), snap(top_end.top - 0.15)
land("vbnk", "krum", "VBNK", x_vbnk_krum, y_vbnk_krum)
stack("vbnk", x_vbnk_bias, y_vbnk_bias, "m1", "m2")
run("vbnk", "m2", [(x_vbnk_bias, y_vbnk_bias), (x_vbnk_bias, y_vbnk_krum), (x_vbnk_krum, y_vbnk_krum)])
stack("vbnk", x_vbnk_krum, y_vbnk_krum, "m2", "m4")

# ---------------------------------------------------------------- VDD
# One Metal4 trunk along the foot of the bias block, over its ground rail,
# from the block's supply tap west to the CSA's west supply stripe; the
# Krummenacher cell's well rail rises to it on Metal2 at x = 47, clear of
# its top-band wiring. At the west end the trunk drops on Metal2 to the top
# of that stripe, with a branch west to the discriminator's supply, and the
# CSA's well-tap bar feeds the DAC's rail at the channel's foot on Metal1
# down the gap between the DAC and the CSA.
SUPPLY = 0.3
X_KRUM_VDD = 46.6      # on the cell's tap bar, 0.6 um west of its own supply via stack
_, x_vdd_bias, y_vdd_bias = pins["bias"]["VDD"]
land("VDD", "bias", "VDD", x_vdd_bias, y_vdd_bias)
Y_TRUNK = snap(pins["bias"]["VSS"][2] + 0.23)
csa_vdd_top = extent("csa", "VDD").top
stripe_top = (shape("csa", "VDD") & dbox(x_csa, csa_vdd_top - 0.1, x_csa + 1.0, csa_vdd_top)).bbox().to_dtype(ly.dbu)
x_vdd_csa, y_vdd_csa = snap(stripe_top.center().x), snap(stripe_top.top - 0.18)
land("VDD", "csa", "VDD", x_vdd_csa, y_vdd_csa)
stack("VDD", x_vdd_bias, y_vdd_bias, "m1", "m4")
run("VDD", "m4", [(x_vdd_bias, y_vdd_bias), (x_vdd_bias, Y_TRUNK), (x_vdd_csa, Y_TRUNK)], width=SUPPLY)
_, _, y_vdd_krum = pins["krum"]["VDD"]
land("VDD", "krum", "VDD", X_KRUM_VDD, y_vdd_krum)
stack("VDD", X_KRUM_VDD, y_vdd_krum, "m1", "m2")
run("VDD", "m2", [(X_KRUM_VDD, y_vdd_krum), (X_KRUM_VDD, Y_TRUNK)], width=SUPPLY)
stack("VDD", X_KRUM_VDD, Y_TRUNK, "m2", "m4")
stack("VDD", x_vdd_csa, Y_TRUNK, "m2", "m4")
run("VDD", "m2", [(x_vdd_csa, Y_TRUNK), (x_vdd_csa, y_vdd_csa)], width=SUPPLY)
stack("VDD", x_vdd_csa, y_vdd_csa, "m1", "m2")
_, x_vdd_disc, y_vdd_disc_pin = pins["disc"]["VDD"]
y_vdd_disc = snap(y_vdd_disc_pin + 0.51)       # on the pad over the label
land("VDD", "disc", "VDD", x_vdd_disc, y_vdd_disc)
run("VDD", "m2", [(x_vdd_csa, y_vdd_disc), (x_vdd_disc, y_vdd_disc)], width=SUPPLY)
stack("VDD", x_vdd_disc, y_vdd_disc, "m1", "m2")
_, x_vdd_left, y_vdd_left = pins["csa"]["VDD"]
land("VDD", "csa", "VDD", x_vdd_left, y_vdd_left)
dac_rail = extent("tdac", "VDD")
x_vdd_gap, y_vdd_rail = snap((dac_rail.right + x_csa) / 2), snap(dac_rail.bottom + 0.69)
land("VDD", "tdac", "VDD", dac_rail.right - 0.1, y_vdd_rail)
run("VDD", "m1", [(x_vdd_left, y_vdd_left), (x_vdd_gap, y_vdd_left), (x_vdd_gap, y_vdd_rail),
                  (dac_rail.right - 0.1, y_vdd_rail)], width=SUPPLY)

# ---------------------------------------------------------------- VSS
# The bias block's ground rail drops on Metal1 to the top of the CSA's tap
# strip and, in the gap beside the discriminator, to the DAC's ground rail;
# from that rail Metal4 rises at the channel's west edge, clear of the
# DAC's T3 line, to the discriminator's VSS line. The Krummenacher cell's
# rail at the channel's foot takes the west column of the gap, on Metal3
# from the foot of the CSA's tap strip.
X_VSS_RISER = 1.2
_, _, y_vss_bias = pins["bias"]["VSS"]
strip = extent("csa", "VSS")
land("VSS", "csa", "VSS", x_tap, strip.top - 0.1)
land("VSS", "bias", "VSS", x_tap, y_vss_bias)
run("VSS", "m1", [(x_tap, strip.top - 0.15), (x_tap, y_vss_bias)], width=SUPPLY)
dac_ground = extent("tdac", "VSS")
_, _, y_dac_ground = pins["tdac"]["VSS"]
x_vss_gap = snap(dac_ground.right - 0.35)
land("VSS", "tdac", "VSS", x_vss_gap, y_dac_ground)
land("VSS", "bias", "VSS", x_vss_gap, y_vss_bias)
run("VSS", "m1", [(x_vss_gap, y_dac_ground), (x_vss_gap, y_vss_bias)], width=SUPPLY)
_, x_vss_disc, _ = pins["disc"]["VSS"]
y_vss_disc = snap(extent("disc", "VSS").bottom + 0.4)
land("VSS", "tdac", "VSS", X_VSS_RISER, y_dac_ground)
land("VSS", "disc", "VSS", x_vss_disc, y_vss_disc)
stack("VSS", X_VSS_RISER, y_dac_ground, "m1", "m4")
run("VSS", "m4", [(X_VSS_RISER, y_dac_ground), (X_VSS_RISER, y_vss_disc), (x_vss_disc, y_vss_disc)], width=SUPPLY)
stack("VSS", x_vss_disc, y_vss_disc, "m2", "m4")
y_vss_strip = snap(strip.bottom + 0.3)
_, x_vss_krum, _ = pins["krum"]["VSS"]
y_vss_krum = snap(extent("krum", "VSS").bottom + 0.39)
land("VSS", "csa", "VSS", x_tap, y_vss_strip)
land("VSS", "krum", "VSS", x_vss_krum, y_vss_krum)
stack("VSS", x_tap, y_vss_strip, "m1", "m3")
run("VSS", "m3", [(x_tap, y_vss_strip), (x_tap, y_vss_krum), (x_vss_krum, y_vss_krum)], width=SUPPLY)
stack("VSS", x_vss_krum, y_vss_krum, "m1", "m3")

# ---------------------------------------------------------------- checks
# No wire may touch another net's wire, nor a block shape away from the
# pins it lands on.
problems = []
nets = sorted(WIRES)
for metal in METALS:
    for index, net in enumerate(nets):
        mine = WIRES[net].get(metal, pya.Region())
        if mine.is_empty():
            continue
        landings = LANDINGS.get(net, {}).get(metal, pya.Region())
        foreign = BLOCKS[metal].not_interacting(landings)
        for polygon in foreign.interacting(mine).each():
            b = polygon.bbox().to_dtype(ly.dbu)
            problems.append(f"{net} on {metal} touches a block shape at ({b.left:.2f}, {b.bottom:.2f})-"
                            f"({b.right:.2f}, {b.top:.2f})")
        for other in nets[index + 1:]:
            theirs = WIRES[other].get(metal, pya.Region())
            hit = mine.interacting(theirs)
            if not hit.is_empty():
                b = hit.bbox().to_dtype(ly.dbu)
                problems.append(f"{net} and {other} meet on {metal} at ({b.left:.2f}, {b.bottom:.2f})")
if problems:
    fail("; ".join(problems))
for net in nets:
    lengths = LENGTH.get(net, {})
    print(f"wire {net}: {sum(lengths.values()):.1f} um on " + " ".join(sorted(lengths, key=METALS.index)))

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
