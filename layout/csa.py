# Charge-sensitive amplifier layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block  # noqa: E402

block = Block("csa")
(ly, top, layer, box, hline, vline, via, poly_contact, pin, pcell, shapes_of,
 Placed, tower) = block.names()

# ---------------------------------------------------------------- floorplan
# Three MIM capacitors cover the block: the two bias filters (VDD on their
# shared top plate) stacked over the resistors and devices, Cf in the top
# band over the input device, beside the two towers that the band holds.
MARGIN = 0.25                  # resistor implants to the block edge
RES_GAP = 0.5                  # between the two resistors' implants
RES_W = 5.66                   # rhigh cell, 8 stripes
WIDTH = round(2 * MARGIN + 2 * RES_W + RES_GAP, 3)
CAP_W = round(WIDTH - 1.2, 3)
# The two bias filters' bottom plates are each over 10 um wide and face each
# other along 12.32 um, so they must lie 0.6 um apart (M5.f); the two
# capacitors and that gap fill the 19.41 um under Cf's band, which leaves
# each 97.9 um2.
CAP_L = 8.805
CAP_GAP = 1.8                  # bottom plates 0.6 apart
CF_SIDE = 1.83
C1_BOTTOM = 0.6
C2_BOTTOM = round(C1_BOTTOM + CAP_L + CAP_GAP, 3)
CF_BOTTOM = round(C2_BOTTOM + CAP_L + 1.72, 3)   # top plates 1.64 apart
HEIGHT = round(CF_BOTTOM + CF_SIDE + 0.6, 3)
CF_LEFT = round(WIDTH - 0.6 - CF_SIDE, 3)
Y_IN = round(round((CF_BOTTOM + CF_SIDE / 2) / 0.005) * 0.005, 3)   # IN tower, level with Cf

# ---------------------------------------------------------------- resistors
# Two 300 kohm rhigh in eight 11.9 um stripes, turned so that their heads
# face the devices. Left: VBPB to vbpbf; right: VBP to vbpf.
resistor = pcell("rhigh", w="0.5u", l="11.9u", b=7)
RES_TOP = 14.07
heads = {}
for index, names in enumerate((("vbpbf", "VBPB"), ("vbpf", "VBP"))):
    x = MARGIN + 5.46 + index * (RES_W + RES_GAP)
    trans = pya.DTrans(pya.DTrans.R180, pya.DVector(x, RES_TOP - 0.65))
    top.insert(pya.DCellInstArray(resistor.cell_index(), trans))
    ends = sorted(shapes_of(resistor, "m1", trans), key=lambda b: b.center().x)
    heads[names[0]], heads[names[1]] = ends[0].center(), ends[-1].center()

# ---------------------------------------------------------------- PMOS
# Row C (2 um fingers): xm4, xm4, xm5; row AB (4 um fingers): xm5 three
# times. Stripes line up: VDD, BO or OUT, VDD, OUT. The xm5 gate of row C
# runs on into row AB, whose gates join in a bar above.
WELL_LEFT = MARGIN
WELL_BOTTOM = RES_TOP + 0.25
Y_NTAP = round(WELL_BOTTOM + 0.24, 3)
Y_C = round(Y_NTAP + 0.52 + 0.7, 3)
Y_AB = round(Y_C + 2.6, 3)
X_P = WELL_LEFT + 0.31
row_c = Placed(pcell("pmos", w="6u", l="2u", ng=3), X_P, Y_C)
row_ab = Placed(pcell("pmos", w="12u", l="2u", ng=3), X_P, Y_AB)
WELL_RIGHT = round(row_c.active.right + 0.31, 3)
WELL_TOP = round(row_ab.active.top + 0.31 + 0.35, 3)
box("nwell", WELL_LEFT, WELL_BOTTOM, WELL_RIGHT, WELL_TOP)

# join xm5's gate across the gap
g = row_c.gates[2]
box("poly", g.left, g.top - 0.01, g.right, row_ab.gates[2].bottom + 0.01)

# vbpf: bar over row AB
y_vbpf = row_ab.active.top + 0.33
box("poly", row_ab.gates[0].left, row_ab.gates[0].top - 0.01, row_ab.gates[2].right, y_vbpf + 0.15)
vbpf_pads = [gate.center().x for gate in row_ab.gates]
for x in vbpf_pads:
    poly_contact(x, y_vbpf)
box("m1", vbpf_pads[0], y_vbpf - 0.15, vbpf_pads[-1], y_vbpf + 0.15)

# vbpbf: bar under xm4's two gates
y_vbpbf = row_c.active.bottom - 0.33
box("poly", row_c.gates[0].left, y_vbpbf - 0.15, row_c.gates[1].right, row_c.gates[0].bottom + 0.01)
vbpbf_pads = [gate.center().x for gate in row_c.gates[:2]]
for x in vbpbf_pads:
    poly_contact(x, y_vbpbf)

# supply stripes down to the tap rail; well tap along the bottom
tap = pcell("ntap1", w=f"{WELL_RIGHT - WELL_LEFT - 2.5:.2f}u", l="0.52u")
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(WELL_LEFT + 1.25, Y_NTAP))))
c_vdd0, c_bo, c_vdd2, c_out = row_c.stripes
ab_vdd0, ab_out1, ab_vdd2, ab_out3 = row_ab.stripes
box("m1", c_vdd0.left, Y_NTAP + 0.06, c_out.left - 0.3, Y_NTAP + 0.46)
for low, high in ((c_vdd0, ab_vdd0), (c_vdd2, ab_vdd2)):
    box("m1", low.left, Y_NTAP + 0.06, low.right, high.top)
pin("VDD", "m1", c_vdd0.left, Y_NTAP + 0.06, c_vdd0.left + 0.6, Y_NTAP + 0.46)

# OUT: the right stripes of both rows, joined to the middle one of row AB
box("m1", c_out.left, c_out.bottom, c_out.right, ab_out3.top)
y_out_strap = row_ab.active.bottom + 0.6
for stripe in (ab_out1, ab_out3):
    via(stripe.center().x, y_out_strap, "m1", "m2")
hline("m2", ab_out1.center().x, ab_out3.center().x, y_out_strap)

# ---------------------------------------------------------------- NMOS
# xm2 and xm1 on one diffusion, turned upright: stripes from the bottom
# n1 OUT n1 OUT n1 VSS n1 VSS n1; CG gates below, IN gates above. IN's
# gate bar faces the well side, under Cf; CG's faces the tap.
X_N = round(WELL_RIGHT + 0.5, 3)
Y_N = round(Y_IN - 3.21, 3)
pair = Placed(pcell("nmos", w="16u", l="0.13u", ng=8), X_N, Y_N, rotated=True)
s = pair.stripes
gates_cg, gates_in = pair.gates[:4], pair.gates[4:]

# IN: gate bar on the left, contact right under the tower
x_in = X_N - 0.33
box("poly", x_in - 0.15, gates_in[0].bottom, pair.active.left - 0.17, gates_in[-1].top)
poly_contact(x_in, Y_IN)

# CG: gate bar on the right
x_cg = pair.active.right + 0.33
y_cg = (gates_cg[1].center().y + gates_cg[2].center().y) / 2
box("poly", pair.active.right + 0.17, gates_cg[0].bottom, x_cg + 0.15, gates_cg[-1].top)
poly_contact(x_cg, y_cg)
via(x_cg, y_cg, "m1", "m2")
box("m2", x_cg - 0.15, y_cg - 0.15, x_cg + 0.15, y_cg + 0.4)

# OUT: drains out to the left, joined by a bar, and on to the PMOS rows
x_out_bar = X_N - 0.42
for stripe in (s[1], s[3]):
    box("m1", x_out_bar - 0.08, stripe.bottom, stripe.right, stripe.top)
vline("m1", x_out_bar, s[1].bottom, s[3].top, width=0.16)
box("m1", c_out.left, s[1].bottom, x_out_bar, s[1].top)

# n1: one track over the diffusion, down to the booster gate
x_n1 = pair.active.left + 0.5
for stripe in s[0::2]:
    via(x_n1, stripe.center().y, "m1", "m2")
# VSS: sources out to the right, to the tap strip
X_PTAP = round(x_cg + 0.15 + 0.3, 3)
for stripe in (s[5], s[7]):
    box("m1", stripe.left, stripe.bottom, X_PTAP + 0.1, stripe.top)

# ---------------------------------------------------------------- booster
# xm3 upright under the pair: BO at the bottom, VSS at the top, gate from n1.
Y_B = round(Y_N - 0.6 - 2.68, 3)
booster = Placed(pcell("nmos", w="1u", l="2u", ng=1), x_n1 + 0.33, Y_B, rotated=True)
b_bo, b_vss = booster.stripes
x_n1_pad = booster.active.left - 0.33
box("poly", x_n1_pad - 0.15, booster.gates[0].bottom, booster.active.left - 0.17, booster.gates[0].top)
poly_contact(x_n1_pad, booster.gates[0].center().y)
via(x_n1_pad, booster.gates[0].center().y, "m1", "m2")
vline("m2", x_n1, s[-1].center().y, booster.gates[0].center().y)
hline("m2", x_n1_pad, x_n1, booster.gates[0].center().y)
box("m1", b_vss.left, b_vss.bottom, X_PTAP + 0.1, b_vss.top)

# BO: booster drain to xm4's drain stripe
y_bo = row_c.active.center().y
via(c_bo.center().x, y_bo, "m1", "m2")
via(b_bo.center().x, b_bo.center().y, "m1", "m2")
x_bo = b_bo.center().x
hline("m2", c_bo.center().x, x_bo, y_bo)
vline("m2", x_bo, b_bo.center().y, y_bo)
pin("BO", "m2", x_bo - 0.15, y_bo - 0.15, x_bo + 0.15, y_bo + 0.15)

# ---------------------------------------------------------------- substrate tap
tap_bottom = booster.active.bottom
tap_top = pair.active.top
ptap = pcell("ptap1", w="0.3u", l=f"{tap_top - tap_bottom:.2f}u")
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(X_PTAP, tap_bottom))))
box("m1", X_PTAP, tap_bottom, X_PTAP + 0.3, tap_top)
pin("VSS", "m1", X_PTAP, tap_bottom, X_PTAP + 0.3, tap_bottom + 0.6)

# ---------------------------------------------------------------- bias lines
# vbpbf: resistor head, xm4's gate bar and C1's plate
hv = heads["vbpbf"]
via(hv.x, hv.y, "m1", "m2")
vline("m2", hv.x, hv.y, y_vbpbf)
hline("m2", hv.x - 0.15, vbpbf_pads[-1] + 0.15, y_vbpbf)
for x in vbpbf_pads:
    via(x, y_vbpbf, "m1", "m2")
Y_C1_TAB = round(C1_BOTTOM + CAP_L + 0.3, 3)
via(hv.x, hv.y, "m2", "m4")
vline("m4", hv.x, Y_C1_TAB, hv.y)
via(hv.x, Y_C1_TAB, "m4", "m5")

# vbpf: resistor head, xm5's gate bar and C2's plate
hp = heads["vbpf"]
x_vbpf = vbpf_pads[-1]
Y_C2_TAB = round(C2_BOTTOM + CAP_L + 0.3, 3)
via(hp.x, hp.y, "m1", "m3")
hline("m3", x_vbpf - 0.15, hp.x + 0.15, hp.y)
vline("m3", x_vbpf, hp.y, y_vbpf)
via(x_vbpf, y_vbpf, "m1", "m3")
via(x_vbpf, Y_C2_TAB, "m3", "m5")

# bias ports at the far heads
for name in ("VBPB", "VBP"):
    head = heads[name]
    pin(name, "m1", head.x - 0.15, head.y - 0.1, head.x + 0.15, head.y + 0.1)
pin("CG", "m2", x_cg - 0.15, y_cg - 0.15, x_cg + 0.15, y_cg + 0.15)
pin("OUT", "m1", x_out_bar - 0.08, s[1].top, x_out_bar + 0.08, s[3].bottom)

# ---------------------------------------------------------------- capacitors
c1 = pcell("cmim", w=f"{CAP_W}u", l=f"{CAP_L}u")
cf = pcell("cmim", w=f"{CF_SIDE}u", l=f"{CF_SIDE}u")
for cell, x, y in ((c1, 0.6, C1_BOTTOM), (c1, 0.6, C2_BOTTOM), (cf, CF_LEFT, CF_BOTTOM)):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
# one VDD top plate over both bias capacitors
box("tm1", 0.6 + 0.51, C1_BOTTOM + 0.09, 0.6 + CAP_W - 0.51, C2_BOTTOM + CAP_L - 0.09)


# IN: Cf's top plate straight down to xm1's gate contact; the tab covers
# the whole of Cf's top-metal plate
tower(x_in, Y_IN, CF_LEFT + CF_SIDE - 0.285, Y_IN)
via(x_in, Y_IN, "m1", "m4")
pin("IN", "m2", x_in - 0.15, Y_IN - 0.15, x_in + 0.15, Y_IN + 0.15)

# VDD: the shared top plate down to row AB's supply stripe
x_vdd = 0.6 + 0.51 + 0.82             # tab flush with the plate's left edge
y_vdd = round(C2_BOTTOM + CAP_L + 0.6 + 0.21 + 0.31 + 0.1, 3)
tower(x_vdd, y_vdd, x_vdd, C2_BOTTOM + CAP_L - 0.5)
via(x_vdd, y_vdd, "m1", "m4")
box("m1", ab_vdd0.left, y_vdd - 0.15, x_vdd, y_vdd + 0.15)

# FB: Cf's bottom plate
pin("FB", "m5", WIDTH - 0.6, HEIGHT - 0.6, WIDTH - 0.1, HEIGHT - 0.1)

# ---------------------------------------------------------------- write
block.write()
print(f"caps {CAP_W} x {CAP_L}, block {WIDTH} x {HEIGHT}")
