# Trim DAC layout
import os
import sys

import pya

UNIT_W = 0.3
UNIT_L = 10.0
PITCH = 0.6          # unit columns; neighbouring gates merge into one poly sheet
SLICE_PITCH = 4.2    # bit slices of switches and inverters
CENTRE = 8.8         # x of the array's centre column

# unit columns from left to right, the LSB in the centre
# A, B, C, D: bits 3, 2, 1, 0; X: bias diode; E: end dummy
ROW = "EABACABAXXDXXABACABAE"
GROUP_NETS = {"A": "n3", "B": "n2", "C": "n1", "D": "n0", "X": "VBPD"}
# bit slices from left to right: bit, and the column (from the centre) that feeds its switches
SLICES = [(3, -9), (2, -4), (0, 0), (1, 6)]

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block  # noqa: E402

block = Block("tdac")
ly, top, layer, box, pcell = block.ly, block.top, block.layer, block.box, block.pcell


def place(cell, x, y, rotation=pya.DTrans.R0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


def via1(x, y):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def poly_contact(x, y):
    """Contact on a 0.3 um poly pad with a 0.16 x 0.26 um first-metal cover."""
    block.poly_contact(x, y, m1_half=(0.08, 0.13))


def pin(name, metal, x1, y1, x2, y2):
    """A labelled pin; the wiring draws the metal under it."""
    block.pin(name, metal, x1, y1, x2, y2, draw_metal=False)


# make each device variant once
unit = pcell("pmos", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=1)
switch = pcell("pmos", w="0.15u", l="0.13u", ng=1)
inverter_p = pcell("pmos", w="0.3u", l="0.13u", ng=1)
inverter_n = pcell("nmos", w="0.15u", l="0.13u", ng=1)

# set the vertical levels
UNIT_TOP = UNIT_L + 0.68                    # active of a unit spans 0 to UNIT_TOP
# The static tracks sit 0.5 um apart; the buses keep 1 um from the last
# track and from each other, since their coupling loads TA and TB through
# the switches. The LSB needs no track.
TRACKS = {"n3": -0.45, "n2": -0.95, "n1": -1.45, "VBPD": -1.95}
JOG = -2.5
TA_BUS = -3.1
TB_BUS = -4.1
Y_SWITCH = -4.75
Y_P = Y_SWITCH - 1.2
Y_N = Y_P - 1.0
Y_TAP = Y_N - 0.8
BOTTOM = Y_TAP            # the T pins end level with the tap
NTAP_Y = UNIT_TOP + 0.62

columns = [CENTRE + PITCH * (index - len(ROW) // 2) for index in range(len(ROW))]
left_edge = columns[0] - 0.9
right_edge = columns[-1] + 0.9
slice_centres = [CENTRE + SLICE_PITCH * (index - 1.5) for index in range(len(SLICES))]
digital_left = slice_centres[0] - 2.25
digital_right = slice_centres[-1] + 2.05
vdd_strap = max(right_edge, digital_right) + 0.45
well_left = min(left_edge, digital_left) - 0.2
well_right = vdd_strap + 0.3

# place the unit array
# Each unit is turned so that its drain faces the tracks below and its source
# the supply rail above. The gates of neighbouring columns overlap into one
# poly sheet, the common gate VBPD.
for x, group in zip(columns, ROW):
    place(unit, x - UNIT_W / 2, UNIT_TOP, pya.DTrans.R270)
    if group == "E":
        box("m1", x - 0.14, 0.07, x + 0.14, UNIT_TOP)
    elif GROUP_NETS[group] in TRACKS:
        y = TRACKS[GROUP_NETS[group]]
        box("m1", x - 0.08, y, x + 0.08, 0.23)
        box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        via1(x, y)

# join each group's drains on its track
for net, y in TRACKS.items():
    ends = [x for x, group in zip(columns, ROW) if GROUP_NETS.get(group) == net]
    if net == "VBPD":
        ends += [left_edge + 0.25, right_edge - 0.25]
    box("m2", min(ends) - 0.3, y - 0.1, max(ends) + 0.3, y + 0.1)
pin("VBPD", "m2", left_edge, TRACKS["VBPD"] - 0.1, left_edge + 0.4, TRACKS["VBPD"] + 0.1)

# tie both ends of the gate sheet to VBPD
for side in (-1, 1):
    edge = columns[0] if side < 0 else columns[-1]
    x = edge + side * (UNIT_W / 2 + 0.35)
    box("poly", edge + side * (UNIT_W / 2 + 0.1), 0.34, x + side * 0.15, 1.1)
    for y in (0.53, 0.87):
        poly_contact(x, y)
    box("m1", x - 0.13, TRACKS["VBPD"] - 0.145, x + 0.13, 1.0)
    via1(x, TRACKS["VBPD"])

# draw the supply rail and well tap
# The tap's own buried layer must lie inside the one that the well generates
# (1 um in from its edge), or the two leave a notch: hence the inset.
tap = pcell("ntap1", w=f"{well_right - well_left - 2.5:.2f}u", l="0.52u")
place(tap, well_left + 1.25, NTAP_Y)
box("m1", left_edge, UNIT_TOP - 0.23, vdd_strap + 0.15, NTAP_Y + 0.52)
pin("VDD", "m1", left_edge + 0.1, NTAP_Y, left_edge + 0.6, NTAP_Y + 0.52)

# draw the bit slices
for (bit, column), centre in zip(SLICES, slice_centres):
    s = centre - 0.15    # left edge of the shared source column of the switch pair

    # place the switch pair, TA | gate | source | gate | TB
    place(switch, s - 0.57, Y_SWITCH)
    place(switch, s, Y_SWITCH)
    for gate in (s - 0.2, s + 0.37):
        box("poly", gate, Y_SWITCH - 0.2, gate + 0.13, Y_SWITCH - 0.1)
        poly_contact(gate + 0.065, Y_SWITCH - 0.35)

    # feed the source from its unit column
    source = PITCH * column + CENTRE
    box("m1", source - 0.14, JOG - 0.14, source + 0.14, TRACKS.get(f"n{bit}", 0.23))
    box("m1", min(source - 0.14, s + 0.045), JOG - 0.14, max(source + 0.14, s + 0.255), JOG + 0.14)
    box("m1", s + 0.045, Y_SWITCH + 0.02, s + 0.255, JOG)

    # take the drains to the TA and TB buses
    box("m1", s - 0.525, Y_SWITCH + 0.02, s - 0.315, TA_BUS + 0.145)
    via1(s - 0.42, TA_BUS)
    box("m1", s + 0.615, Y_SWITCH + 0.02, s + 0.825, TB_BUS + 0.145)
    via1(s + 0.72, TB_BUS)

    # place inverters I (T to bn) and J (bn to bp)
    place(inverter_p, s - 1.6, Y_P)
    place(inverter_n, s - 1.63, Y_N)
    place(inverter_p, s + 0.9, Y_P)
    place(inverter_n, s + 0.87, Y_N)
    for gate in (s - 1.26, s + 1.24):
        box("poly", gate, Y_N + 0.4, gate + 0.13, Y_P - 0.17)

    # wire bn to the gates of J and the TA switch
    box("m1", s - 1.02, Y_N + 0.02, s - 0.83, Y_P + 0.3)
    box("m1", s - 1.02, Y_SWITCH - 0.48, s - 0.055, Y_SWITCH - 0.22)
    box("m1", s - 1.02, Y_P + 0.3, s - 0.83, Y_SWITCH - 0.22)
    box("m1", s - 1.03, Y_P - 0.495, s - 0.82, Y_P - 0.205)
    via1(s - 0.925, Y_P - 0.35)
    box("m2", s - 1.07, Y_P - 0.45, s + 1.9, Y_P - 0.25)
    box("poly", s + 1.24, Y_P - 0.42, s + 1.7, Y_P - 0.29)
    box("poly", s + 1.6, Y_P - 0.5, s + 1.9, Y_P - 0.2)
    box("cont", s + 1.67, Y_P - 0.43, s + 1.83, Y_P - 0.27)
    box("m1", s + 1.6, Y_P - 0.52, s + 1.9, Y_P - 0.18)
    via1(s + 1.75, Y_P - 0.35)

    # wire bp to the gate of the TB switch
    box("m1", s + 0.94, Y_N + 0.02, s + 1.13, Y_P + 0.3)
    box("m1", s + 0.355, Y_SWITCH - 0.48, s + 1.13, Y_SWITCH - 0.22)
    box("m1", s + 0.94, Y_P + 0.3, s + 1.13, Y_SWITCH - 0.22)

    # bring the T input down on Metal3
    box("poly", s - 2.0, Y_P - 0.42, s - 1.13, Y_P - 0.29)
    box("poly", s - 2.05, Y_P - 0.5, s - 1.75, Y_P - 0.2)
    box("cont", s - 1.98, Y_P - 0.43, s - 1.82, Y_P - 0.27)
    box("m1", s - 2.01, Y_P - 0.56, s - 1.79, Y_P - 0.14)
    via1(s - 1.9, Y_P - 0.35)
    box("m2", s - 2.02, Y_P - 0.9, s - 1.8, Y_P - 0.2)
    via2(s - 1.9, Y_P - 0.35)
    box("m3", s - 2.0, BOTTOM, s - 1.8, Y_P - 0.2)
    pin(f"T{bit}", "m3", s - 2.0, BOTTOM, s - 1.8, BOTTOM + 0.4)

    # connect the inverter supplies
    for x in (s - 1.45, s + 1.56):
        box("m1", x - 0.105, Y_P + 0.005, x + 0.105, Y_P + 0.5)
        via1(x, Y_P + 0.15)
    box("m1", s - 1.56, Y_TAP + 0.15, s - 1.40, Y_N + 0.28)
    box("m1", s + 1.51, Y_TAP + 0.15, s + 1.67, Y_N + 0.28)

# draw the output buses
for name, y, offset in (("TA", TA_BUS, -0.57), ("TB", TB_BUS, 0.57)):
    left = slice_centres[0] + offset - 0.4
    box("m2", left, y - 0.1, slice_centres[-1] + offset + 0.4, y + 0.1)
    pin(name, "m2", left, y - 0.1, left + 0.4, y + 0.1)

# strap the inverter supply up to the rail
box("m2", digital_left + 0.2, Y_P + 0.05, vdd_strap + 0.15, Y_P + 0.25)
box("m2", vdd_strap - 0.15, Y_P + 0.05, vdd_strap + 0.15, UNIT_TOP + 0.3)
via1(vdd_strap, UNIT_TOP + 0.1)

# draw the substrate tap and ground rail
ptap = pcell("ptap1", w=f"{digital_right - digital_left:.2f}u", l="0.3u")
place(ptap, digital_left, Y_TAP)
box("m1", digital_left, Y_TAP, digital_right, Y_TAP + 0.3)
pin("VSS", "m1", digital_left, Y_TAP, digital_left + 0.5, Y_TAP + 0.3)

# cover the PMOS with one well
box("nwell", well_left, Y_P - 0.31, well_right, NTAP_Y + 0.76)

# write the block
block.write()
print(f"tdac: {sum(ROW.count(g) for g in 'ABCD')} units, {ROW.count('X')} diode units, {ROW.count('E')} dummies")
