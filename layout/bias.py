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
long_unit = pcell("nmos", w="1u", l="5u", ng=1)     # xn3 and xn5 units
nmos_unit = pcell("nmos", w="1u", l="2u", ng=1)     # xn0, xn1, xn2, xn6
pmos_unit = pcell("pmos", w="1u", l="2u", ng=1)     # xp1, xp3, xp6
booster = pcell("pmos", w="4u", l="2u", ng=1)       # xp2

# ---------------------------------------------------------------- floorplan
# Two rows of fifteen long units face each other across their drain buses:
# row 1 with its sources on the tap below, row 2 turned over with its
# sources on the tap above. The short NMOS units sit right of row 1, the
# PMOS units right of row 2 in one well.
X_BANK = 1.5          # left edge of the first long column
PITCH = 1.36          # neighbouring gates merge into one poly sheet
COLUMNS = 15
Y_TAP1 = 0.2          # substrate tap under row 1
Y_ROW1 = 0.75         # row 1: sources at the bottom, drains at the top
Y_BUS = 6.85          # VBNK bus on Metal2, VBPD bus on Metal3
Y_ROW2 = 7.3          # row 2: drains at the bottom, sources at the top
LONG = 5.68           # active length of a long unit
Y_TAP2 = Y_ROW2 + LONG + 0.25
X_SMALL = X_BANK + PITCH * (COLUMNS - 1) + 2.2   # first short NMOS unit
Y_P = 9.0             # PMOS units: drains at the bottom, sources at the top
Y_NTAP = Y_P + 2.68 + 0.62

# ---------------------------------------------------------------- long units
# xn5's five units sit among xn3's 25 with their centroid at the bank's
# centre: columns 3 and 11 of row 1, columns 2, 7 and 12 of row 2.
XN5 = {(1, 3), (1, 11), (2, 2), (2, 7), (2, 12)}
drains = []
for row, y in ((1, Y_ROW1), (2, Y_ROW2)):
    for column in range(COLUMNS):
        unit = Placed(long_unit, X_BANK + PITCH * column, y, rotated=True)
        drain = unit.stripes[-1] if row == 1 else unit.stripes[0]
        net = "VBPD" if (row, column) in XN5 else "VBNK"
        drains.append((net, drain.center().x, drain.center().y))

# raise each drain to its bus: VBNK on Metal2, VBPD on Metal3
x_gate = X_BANK - 0.6
for net, x, y in drains:
    if net == "VBNK":
        via(x, y, "m1", "m2")
        vline("m2", x, min(y, Y_BUS), max(y, Y_BUS))
    else:
        via(x, y, "m1", "m3")
        vline("m3", x, min(y, Y_BUS), max(y, Y_BUS))
x_last = X_BANK + PITCH * (COLUMNS - 1) + 0.5
hline("m2", x_gate - 0.15, X_SMALL + 0.68 + 0.5 + 0.15, Y_BUS)
hline("m3", x_gate - 0.15, x_last + 0.15, Y_BUS)

# contact each row's gate sheet at its left end and tie it to the VBNK bus
gate_y = []
for y in (Y_ROW1, Y_ROW2):
    yc = y + 1.5 if y == Y_ROW1 else y + LONG - 1.5
    box("poly", x_gate - 0.15, yc - 0.5, X_BANK - 0.1, yc + 0.5)
    poly_contact(x_gate, yc)
    via(x_gate, yc, "m1", "m2")
    gate_y.append(yc)
vline("m2", x_gate, gate_y[0] - 0.15, gate_y[1] + 0.15)

# ---------------------------------------------------------------- short NMOS units
# xn1 | xn0 | xn2 share one IREF sheet, the reference in the middle; xn6
# alone, its gate contacted on its right.
n1, n0, n2 = (Placed(nmos_unit, X_SMALL + PITCH * index, Y_ROW1, rotated=True) for index in range(3))
X_N6 = X_SMALL + 4.3
n6 = Placed(nmos_unit, X_N6, Y_ROW1, rotated=True)
Y_NGATE = Y_ROW1 + 1.34
x_iref = X_SMALL - 0.6
box("poly", x_iref - 0.15, Y_NGATE - 0.5, X_SMALL - 0.1, Y_NGATE + 0.5)
poly_contact(x_iref, Y_NGATE)
x_n6_gate = X_N6 + 1.6
box("poly", X_N6 + 1.1, Y_NGATE - 0.5, x_n6_gate + 0.15, Y_NGATE + 0.5)
poly_contact(x_n6_gate, Y_NGATE)
y_ndrain = n0.stripes[-1].center().y

# IREF: the reference drain to the sheet on Metal2
x_n0 = n0.stripes[-1].center().x
via(x_iref, Y_NGATE, "m1", "m2")
via(x_n0, y_ndrain, "m1", "m2")
hline("m2", x_iref - 0.15, x_n0 + 0.15, Y_NGATE)
vline("m2", x_n0, Y_NGATE, y_ndrain)

# xn6 is a diode: its drain to its gate on Metal1
x_n6 = n6.stripes[-1].center().x
box("m1", n6.stripes[-1].left, y_ndrain - 0.08, x_n6_gate + 0.08, y_ndrain + 0.08)
box("m1", x_n6_gate - 0.08, Y_NGATE, x_n6_gate + 0.08, y_ndrain + 0.08)

# ---------------------------------------------------------------- PMOS units
# xp3 | xp1 | xp6 share one VBP sheet, the diode in the middle, half a pitch
# right of the NMOS units so that their drain risers miss each other; xp2
# alone, its gate contacted on its right.
X_P = X_SMALL + 0.68
p3, p1, p6 = (Placed(pmos_unit, X_P + PITCH * index, Y_P, rotated=True) for index in range(3))
X_P2 = X_P + 4.3
p2 = Placed(booster, X_P2, Y_P, rotated=True)
Y_PGATE = Y_P + 1.34
x_vbp = X_P - 0.6
box("poly", x_vbp - 0.15, Y_PGATE - 0.5, X_P - 0.1, Y_PGATE + 0.5)
poly_contact(x_vbp, Y_PGATE)
x_p2_gate = X_P2 + 4.6
box("poly", X_P2 + 4.1, Y_PGATE - 0.5, x_p2_gate + 0.15, Y_PGATE + 0.5)
poly_contact(x_p2_gate, Y_PGATE)
y_pdrain = p1.stripes[0].center().y

# VBP: xn1's drain, xp1's drain and the PMOS sheet
x_n1, x_p1 = n1.stripes[-1].center().x, p1.stripes[0].center().x
Y_VBP = y_ndrain + 0.72
via(x_n1, y_ndrain, "m1", "m3")
vline("m3", x_n1, y_ndrain, Y_VBP)
via(x_n1, Y_VBP, "m3", "m4")
hline("m4", x_n1 - 0.15, x_p1 + 0.15, Y_VBP)
via(x_p1, Y_VBP, "m3", "m4")
vline("m3", x_p1, Y_VBP, y_pdrain)
via(x_p1, y_pdrain, "m1", "m3")
via(x_vbp, Y_PGATE, "m1", "m2")
hline("m2", x_vbp - 0.15, x_p1 + 0.15, Y_PGATE)
vline("m2", x_p1, y_pdrain, Y_PGATE)

# VBPB: xn2's drain, xp2's drain and gate
x_n2, x_p2 = n2.stripes[-1].center().x, X_P2 + 3.5
Y_VBPB = Y_VBP + 0.6
via(x_n2, y_ndrain, "m1", "m3")
vline("m3", x_n2, y_ndrain, Y_VBPB)
via(x_n2, Y_VBPB, "m3", "m4")
hline("m4", x_n2 - 0.15, x_p2 + 0.15, Y_VBPB)
via(x_p2, Y_VBPB, "m3", "m4")
vline("m3", x_p2, Y_VBPB, y_pdrain)
via(x_p2, y_pdrain, "m1", "m3")
via(x_p2_gate, Y_PGATE, "m1", "m2")
hline("m2", x_p2 - 0.15, x_p2_gate + 0.15, y_pdrain)
vline("m2", x_p2_gate, y_pdrain, Y_PGATE)

# VBND: xn6's drain and xp6's drain
x_p6 = p6.stripes[0].center().x
Y_VBND = Y_VBPB + 0.6
via(x_n6, y_ndrain, "m1", "m3")
vline("m3", x_n6, y_ndrain, Y_VBND)
via(x_n6, Y_VBND, "m3", "m4")
hline("m4", x_p6 - 0.15, x_n6 + 0.15, Y_VBND)
via(x_p6, Y_VBND, "m3", "m4")
vline("m3", x_p6, Y_VBND, y_pdrain)
via(x_p6, y_pdrain, "m1", "m3")

# VBNK: xp3's drain down to the bank's bus
x_p3 = p3.stripes[0].center().x
via(x_p3, y_pdrain, "m1", "m2")
vline("m2", x_p3, Y_BUS, y_pdrain)

# ---------------------------------------------------------------- taps and rails
# Substrate taps under row 1 (and the short units) and over row 2, each with a
# Metal1 rail over the sources; one well tap over the PMOS sources.
x_end = X_N6 + 1.3
tap1 = pcell("ptap1", w=f"{x_end - X_BANK + 0.3:.2f}u", l="0.3u")
top.insert(pya.DCellInstArray(tap1.cell_index(), pya.DTrans(pya.DVector(X_BANK - 0.3, Y_TAP1))))
box("m1", X_BANK - 0.3, Y_TAP1, x_end, Y_ROW1 + 0.23)
bank_right = X_BANK + PITCH * (COLUMNS - 1) + 1.0
tap2 = pcell("ptap1", w=f"{bank_right - X_BANK + 0.3:.2f}u", l="0.3u")
top.insert(pya.DCellInstArray(tap2.cell_index(), pya.DTrans(pya.DVector(X_BANK - 0.3, Y_TAP2))))
box("m1", X_BANK - 0.3, Y_ROW2 + LONG - 0.23, bank_right, Y_TAP2 + 0.3)
# join both substrate rails on Metal1 left of the gate contacts
box("m1", X_BANK - 1.4, Y_TAP1, X_BANK - 0.3, Y_TAP1 + 0.3)
box("m1", X_BANK - 1.4, Y_TAP2, X_BANK - 0.3, Y_TAP2 + 0.3)
box("m1", X_BANK - 1.4, Y_TAP1, X_BANK - 1.1, Y_TAP2 + 0.3)

WELL_LEFT = X_P - 1.3
WELL_RIGHT = x_p2_gate + 0.5
box("nwell", WELL_LEFT, Y_P - 0.5, WELL_RIGHT, Y_NTAP + 0.76)
ntap = pcell("ntap1", w=f"{WELL_RIGHT - WELL_LEFT - 2.5:.2f}u", l="0.52u")
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(WELL_LEFT + 1.25, Y_NTAP))))
box("m1", X_P, Y_P + 2.68 - 0.23, X_P2 + 4.0, Y_NTAP + 0.52)

# ---------------------------------------------------------------- pins
pin("VSS", "m1", X_BANK - 0.3, Y_TAP1, X_BANK + 0.3, Y_TAP1 + 0.3)
pin("VDD", "m1", X_P, Y_NTAP, X_P + 0.6, Y_NTAP + 0.52)
pin("IREF", "m2", x_iref - 0.15, Y_NGATE - 0.15, x_iref + 0.15, Y_NGATE + 0.15, draw_metal=False)
pin("VBNK", "m2", x_gate - 0.15, Y_BUS - 0.15, x_gate + 0.15, Y_BUS + 0.15, draw_metal=False)
pin("VBPD", "m3", x_gate - 0.15, Y_BUS - 0.15, x_gate + 0.15, Y_BUS + 0.15, draw_metal=False)
pin("VBP", "m4", x_n1 - 0.15, Y_VBP - 0.15, x_n1 + 0.15, Y_VBP + 0.15, draw_metal=False)
pin("VBPB", "m4", x_p2 - 0.15, Y_VBPB - 0.15, x_p2 + 0.15, Y_VBPB + 0.15, draw_metal=False)
pin("VBND", "m4", x_n6 - 0.15, Y_VBND - 0.15, x_n6 + 0.15, Y_VBND + 0.15, draw_metal=False)

# ---------------------------------------------------------------- write
block.write()
