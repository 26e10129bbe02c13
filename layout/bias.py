# Local bias mirror layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block  # noqa: E402

block = Block("bias")
(ly, top, layer, box, hline, vline, via, poly_contact, pin, pcell, shapes_of,
 Placed, tower) = block.names()

# ---------------------------------------------------------------- devices
long_pair = pcell("nmos", w="2u", l="5u", ng=2)     # two xn3 units on a shared source
long_unit = pcell("nmos", w="1u", l="5u", ng=1)     # the middle column: xn5's units
nmos_unit = pcell("nmos", w="1u", l="2u", ng=1)     # xn0, xn1, xn2, xn6
pmos_unit = pcell("pmos", w="1u", l="2u", ng=1)     # xp1, xp3, xp6
booster = pcell("pmos", w="4u", l="2u", ng=1)       # xp2

# ---------------------------------------------------------------- floorplan
# The 30 long units lie flat in six rows of five columns: a source-sharing
# pair, the middle column, another pair. Rows sit 1.36 um apart so that the
# gates of a column merge into one poly sheet, and a poly bar over the top
# row joins every sheet to the VBNK rail. The substrate tap runs under the
# bottom row. The short units sit right of the bank, the NMOS first, then
# the PMOS in one well.
X_BANK = 0.2          # left edge of the bank
Y_TAP = 0.0           # substrate tap and ground rail
Y_ROW = 0.81          # bottom row of the bank: its gates 0.3 um clear of the tap implant
ROW_PITCH = 1.36      # neighbouring gates merge into one poly sheet
ROWS = 6
GAP = 0.4             # between the columns' diffusions
PAIR_W = 11.06        # two 5 um fingers on one source
UNIT_W = 5.68
X_PAIR0 = X_BANK
X_MIDDLE = X_PAIR0 + PAIR_W + GAP
X_PAIR1 = X_MIDDLE + UNIT_W + GAP
BANK_RIGHT = X_PAIR1 + PAIR_W
ROW_TOP = Y_ROW + ROW_PITCH * (ROWS - 1) + 1.0
Y_BAR = ROW_TOP + 0.18          # poly bar over the top row, contacted on its middle
Y_RAIL = Y_BAR + 0.2            # VBNK rail on Metal1 over the bar
X_SHORT = BANK_RIGHT + 0.7      # short NMOS units
X_P = X_SHORT + 4.85            # short PMOS units

# ---------------------------------------------------------------- long units
# xn5's five units take the middle column but its third row, which holds
# one of xn3's 25: both centroids sit on the bank's centre across and
# within 0.2 um of each other up the column.
XN3_ROW = 2
rows = []
for row in range(ROWS):
    y = Y_ROW + ROW_PITCH * row
    rows.append((Placed(long_pair, X_PAIR0, y), Placed(long_unit, X_MIDDLE, y), Placed(long_pair, X_PAIR1, y)))

# Sources (each pair's middle stripe, the middle column's right stripe) go
# down to the ground rail; xn3's drains go up to the VBNK rail.
sources = [rows[0][0].stripes[1], rows[0][1].stripes[1], rows[0][2].stripes[1]]
drains = [rows[0][0].stripes[0], rows[0][0].stripes[2], rows[0][2].stripes[0], rows[0][2].stripes[2]]
for stripe in sources:
    box("m1", stripe.left, Y_TAP, stripe.right, ROW_TOP)
for stripe in drains:
    box("m1", stripe.left, Y_ROW, stripe.right, Y_RAIL + 0.15)

# xn5: the middle column's left stripes up to a Metal2 line, which runs on
# down to the VBPD pin under the bank; xn3's unit in that column joins the
# drains on its left across the gap.
x_vbpd = rows[0][1].stripes[0].center().x
for row, (left_pair, unit, right_pair) in enumerate(rows):
    drain = unit.stripes[0]
    if row == XN3_ROW:
        box("m1", left_pair.stripes[2].left, drain.bottom + 0.3, drain.right, drain.top - 0.3)
    else:
        via(x_vbpd, drain.center().y, "m1", "m2")
vline("m2", x_vbpd, Y_TAP, rows[-1][1].stripes[0].center().y + 0.15)

# gate sheets: one poly bar over the top row, contacted at every column
box("poly", X_BANK + 0.34, Y_BAR - 0.01, BANK_RIGHT - 0.34, Y_BAR + 0.4)
for unit in rows[-1]:
    for gate in unit.gates:
        box("cont", gate.center().x - 0.08, Y_RAIL - 0.08, gate.center().x + 0.08, Y_RAIL + 0.08)
hline("m1", X_BANK, BANK_RIGHT, Y_RAIL)

# ---------------------------------------------------------------- short NMOS units
# xn1 | xn0 | xn2 upright on one IREF sheet, drains at the bottom, sources at
# the top; xn6 above xn2, its source at the bottom next to theirs.
Y_SHORT = Y_ROW
n1, n0, n2 = (Placed(nmos_unit, X_SHORT + ROW_PITCH * index, Y_SHORT, rotated=True) for index in range(3))
Y_N6 = Y_SHORT + 2.68 + 0.97
n6 = Placed(nmos_unit, X_SHORT + 2 * ROW_PITCH, Y_N6, rotated=True)

# IREF: sheet contacted on its left, xn0's drain up to it on Metal2
x_iref = X_SHORT - 0.35
y_iref = Y_SHORT + 1.34
box("poly", x_iref - 0.15, y_iref - 0.5, X_SHORT - 0.1, y_iref + 0.5)
poly_contact(x_iref, y_iref)
via(x_iref, y_iref, "m1", "m2")
x_n0 = n0.stripes[0].center().x
y_ndrain = n0.stripes[0].center().y
via(x_n0, y_ndrain, "m1", "m2")
Y_IREF = y_ndrain + 0.6
vline("m2", x_n0, y_ndrain, Y_IREF + 0.15)
hline("m2", x_iref - 0.15, x_n0 + 0.15, Y_IREF)
vline("m2", x_iref, Y_IREF, y_iref)

# VSS: the three top sources and xn6's bottom source on Metal1, down the
# right side to the ground rail
y_nsource = n0.stripes[-1].center().y
x_vss = n2.active.right + 0.31
box("m1", n1.stripes[-1].left, n1.stripes[-1].bottom, x_vss + 0.08, n1.stripes[-1].top)
box("m1", n6.stripes[0].left, n6.stripes[0].bottom, x_vss + 0.08, n6.stripes[0].top)
box("m1", x_vss - 0.08, Y_TAP, x_vss + 0.08, n6.stripes[0].top)
box("m1", n2.stripes[-1].left, n2.stripes[-1].top, n2.stripes[-1].right, n6.stripes[0].bottom)

# xn6 is a diode: gate pad on its left, joined to its top drain
x_n6_gate = n6.active.left - 0.35
y_n6_gate = n6.gates[0].center().y
box("poly", x_n6_gate - 0.15, y_n6_gate - 0.15, n6.active.left - 0.1, y_n6_gate + 0.15)
poly_contact(x_n6_gate, y_n6_gate)
n6_drain = n6.stripes[-1]
box("m1", x_n6_gate - 0.08, y_n6_gate, x_n6_gate + 0.08, n6_drain.top)
box("m1", x_n6_gate - 0.08, n6_drain.bottom, n6_drain.right, n6_drain.top)
via(x_n6_gate, y_n6_gate, "m1", "m2")

# ---------------------------------------------------------------- PMOS units
# xp1 | xp3 | xp6 upright on one VBP sheet, sources at the bottom on the
# well tap, the diode xp1 nearest the sheet's contact; xp2 turned flat above
# them, source at the bottom, gate contacted on its right.
WELL_LEFT = X_P - 0.31
Y_NTAP = 0.24
Y_P = 1.1
p1, p3, p6 = (Placed(pmos_unit, X_P + ROW_PITCH * index, Y_P, rotated=True) for index in range(3))
Y_P2 = 4.5
p2 = Placed(booster, X_P + 0.1, Y_P2, rotated=True)
WELL_RIGHT = p2.active.right + 0.31
WELL_TOP = p2.active.top + 0.31
box("nwell", WELL_LEFT, Y_TAP, WELL_RIGHT, WELL_TOP)
ntap = pcell("ntap1", w=f"{WELL_RIGHT - WELL_LEFT - 2.5:.2f}u", l="0.52u")
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(WELL_LEFT + 1.25, Y_NTAP))))
box("m1", X_P - 0.1, Y_NTAP, p2.active.right, Y_NTAP + 0.52)
for unit in (p1, p3, p6):
    stripe = unit.stripes[0]
    box("m1", stripe.left, Y_NTAP + 0.3, stripe.right, stripe.top)
p2_source, p2_drain = p2.stripes
x_vdd = p2.active.right - 0.08
box("m1", x_vdd - 0.08, Y_NTAP + 0.3, x_vdd + 0.08, p2_source.top)

# VBP: sheet contact on the left, xp1's drain, xn1's drain
x_vbp = X_P - 0.35
y_vbp = Y_P + 1.34
box("poly", x_vbp - 0.15, y_vbp - 0.5, X_P - 0.1, y_vbp + 0.5)
poly_contact(x_vbp, y_vbp)
via(x_vbp, y_vbp, "m1", "m2")
x_p1, y_pdrain = p1.stripes[-1].center().x, p1.stripes[-1].center().y
vline("m2", x_vbp, y_vbp, y_pdrain + 0.15)
hline("m2", x_vbp - 0.15, x_p1 + 0.15, y_pdrain)
via(x_p1, y_pdrain, "m1", "m4")
x_n1 = n1.stripes[0].center().x
via(x_n1, y_ndrain, "m1", "m4")
vline("m4", x_n1, y_ndrain, y_pdrain + 0.15)
hline("m4", x_n1 - 0.15, x_p1 + 0.15, y_pdrain)

# VBPB: xp2's drain to its gate pad on Metal1, xn2's drain on Metal3
x_p2_gate = p2.active.right + 0.35
y_p2_gate = p2.gates[0].center().y
box("poly", p2.active.right + 0.1, y_p2_gate - 0.15, x_p2_gate + 0.15, y_p2_gate + 0.15)
poly_contact(x_p2_gate, y_p2_gate)
box("m1", p2_drain.left, p2_drain.bottom, x_p2_gate + 0.08, p2_drain.top)
box("m1", x_p2_gate - 0.08, y_p2_gate, x_p2_gate + 0.08, p2_drain.top)
x_n2 = n2.stripes[0].center().x
x_p2 = p2_drain.center().x
Y_VBPB = WELL_TOP + 0.2
via(x_n2, y_ndrain, "m1", "m3")
vline("m3", x_n2, y_ndrain, Y_VBPB + 0.15)
hline("m3", x_n2 - 0.15, x_p2 + 0.15, Y_VBPB)
vline("m3", x_p2, p2_drain.center().y, Y_VBPB)
via(x_p2, p2_drain.center().y, "m1", "m3")

# VBND: xn6's gate to xp6's drain on Metal2
x_p6 = p6.stripes[-1].center().x
hline("m2", x_n6_gate - 0.15, x_p6 + 0.15, y_n6_gate)
vline("m2", x_p6, y_pdrain, y_n6_gate)
via(x_p6, y_pdrain, "m1", "m2")

# VBNK: xp3's drain up to the bank's rail on Metal4
x_p3 = p3.stripes[-1].center().x
via(x_p3, y_pdrain, "m1", "m4")
vline("m4", x_p3, y_pdrain, Y_RAIL + 0.15)
x_rail = BANK_RIGHT - 0.3
hline("m4", x_rail - 0.15, x_p3 + 0.15, Y_RAIL)
via(x_rail, Y_RAIL, "m1", "m4")

# ---------------------------------------------------------------- substrate tap
x_tap_end = x_vss + 0.15
tap = pcell("ptap1", w=f"{x_tap_end - X_BANK:.2f}u", l="0.3u")
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(X_BANK, Y_TAP))))
box("m1", X_BANK, Y_TAP, x_tap_end, Y_TAP + 0.3)

# ---------------------------------------------------------------- pins
pin("VSS", "m1", X_BANK, Y_TAP, X_BANK + 0.6, Y_TAP + 0.3)
pin("VDD", "m1", X_P, Y_NTAP, X_P + 0.6, Y_NTAP + 0.52)
pin("IREF", "m2", x_iref - 0.15, y_iref - 0.15, x_iref + 0.15, y_iref + 0.15, draw_metal=False)
pin("VBNK", "m1", X_BANK, Y_RAIL - 0.15, X_BANK + 0.6, Y_RAIL + 0.15, draw_metal=False)
pin("VBPD", "m2", x_vbpd - 0.15, Y_TAP, x_vbpd + 0.15, Y_TAP + 0.3, draw_metal=False)
pin("VBP", "m4", x_n1 - 0.15, y_pdrain - 0.15, x_n1 + 0.15, y_pdrain + 0.15, draw_metal=False)
pin("VBPB", "m3", x_n2 - 0.15, Y_VBPB - 0.15, x_n2 + 0.15, Y_VBPB + 0.15, draw_metal=False)
pin("VBND", "m2", x_n6_gate - 0.15, y_n6_gate - 0.15, x_n6_gate + 0.15, y_n6_gate + 0.15, draw_metal=False)

# ---------------------------------------------------------------- write
block.write()
