# Krummenacher feedback layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block  # noqa: E402

block = Block("krum")
(ly, top, layer, box, hline, vline, via, poly_contact, pin, pcell, shapes_of,
 Placed, tower) = block.names()

# ---------------------------------------------------------------- devices
unit = pcell("nmos", w="1u", l="5u", ng=1)                 # tail units
unit_small = pcell("nmos", w="0.16u", l="5u", ng=1)        # integrator tail xit
follower_row = pcell("nmos", w="6u", l="3u", ng=4)         # dummy, half, half, dummy
return_pair = pcell("nmos", w="3u", l="1u", ng=3)          # xma, xma, xmb: 1 um fingers on one tail
tail_cell = pcell("nmos", w="0.8u", l="5u", ng=1)          # xtail, beside the pair
integrator_row = pcell("nmos", w="6u", l="2u", ng=6)       # D A B B A D, 1 um fingers
mirror = pcell("pmos", w="2u", l="8u", ng=2)               # xla | xlb
diode = pcell("pmos", w="6u", l="1u", ng=2)                # xpc, two 3 um fingers, F in the middle
compensation = pcell("pmos", w="0.3u", l="10u", ng=1)     # xm2
sink_in = pcell("nmos", w="0.5u", l="10u", ng=1)           # xpb
sink_ac = pcell("nmos", w="0.15u", l="10u", ng=1)          # xti
switch_pair = pcell("nmos", w="0.3u", l="0.13u", ng=2)     # xsg | xsf
inverter_n_cell = pcell("nmos", w="0.15u", l="0.13u", ng=1)  # xin, xhn
inverter_p = pcell("pmos", w="0.6u", l="0.13u", ng=2)        # xhp | xip

# ---------------------------------------------------------------- floorplan
# The three MIM capacitors cover the whole block. Their top plates reach the
# devices through towers outside the bottom plates: kf and kg in a strip on
# the left, hold_ac under Ch.
WIDTH = 22.8
MIM_LEFT = 1.75                       # tower strip: tab, island, spacing, plate edge
MIM_RIGHT = WIDTH - 0.6
MIM_GAP = 1.72                        # top plates 1.64 um apart
CKF_W = round(MIM_RIGHT - MIM_LEFT, 3)
CKF_L = 15.845                        # 324 um2, as 18 x 18 um
CH_SIDE = 4.0
CKG_W = round(CKF_W - MIM_GAP - CH_SIDE, 3)
CKG_L = 6.79                          # 100 um2, as 10 x 10 um
CKF_BOTTOM = 0.6
CKG_BOTTOM = CKF_BOTTOM + CKF_L + MIM_GAP
HEIGHT = round(CKG_BOTTOM + CKG_L + 0.6, 3)

Y_TAP = 0.2          # substrate tap under the tail bank
Y_TAIL = 0.75        # tail bank, channels upright
Y_R1 = 7.8           # follower row 1: dummy, A, B, dummy
Y_R2 = 10.2          # follower row 2: dummy, B, A, dummy
Y_INT = 13.4         # integrating pair: dummy, A, B, B, A, dummy
Y_P1 = 18.55         # mirror load
Y_P2 = 20.5          # xm2 at the F column, PMOS inverter
Y_NTAP = 21.45
Y_TI = 22.7          # xti
Y_PB = 23.99         # xpb, its gate 0.18 um above the return pair's gate pads
Y_LOGIC = 23.85      # NMOS inverters
Y_TOPTAP = 24.75
X_MAIN = 5.7         # left edge of the tail bank and the integrating pair
X_DUMMY_VSS = 6.3    # VSS up the empty tail column to the follower dummies' gates
X_VSS = 22.6         # VSS strap on Metal4 at the right edge
X_FOLLOW = 8.0       # follower rows
PITCH = 1.36         # tail columns; neighbouring gates merge into one sheet

# ---------------------------------------------------------------- tail bank
# Five units each for the two followers, interleaved with equal centroids
# within half a column, and the integrator tail at the right end. One poly
# sheet is the common gate VBNK. The left column stays empty: the return
# tail xtail sits up beside the return pair, so that the tail node is short.
ROW = ".ABBABAABBA"
tail_columns = []
for index, group in enumerate(ROW):
    if group != ".":
        tail_columns.append((group, Placed(unit, X_MAIN + PITCH * index, Y_TAIL, rotated=True)))
x_it = X_MAIN + PITCH * (len(ROW) - 1) + 1.29
tail_columns.append(("I", Placed(unit_small, x_it, Y_TAIL, rotated=True)))

# tie the sources to the ground rail over the substrate tap
tap = pcell("ptap1", w="15.6u", l="0.3u")
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(X_MAIN - 0.3, Y_TAP))))
box("m1", X_MAIN - 0.3, Y_TAP, X_MAIN - 0.3 + 15.6, Y_TAIL + 0.23)
pin("VSS", "m1", X_MAIN - 0.3, Y_TAP, X_MAIN + 0.3, Y_TAP + 0.3)

# contact the gate sheet at its left end, across the empty column
x_vbnk = X_MAIN - 0.6
box("poly", x_vbnk - 0.15, Y_TAIL + 1.0, X_MAIN + PITCH - 0.1, Y_TAIL + 2.0)
poly_contact(x_vbnk, Y_TAIL + 1.5)
via(x_vbnk, Y_TAIL + 1.5, "m1", "m4")

# raise each drain on Metal3
drain_x = {}
for group, column in tail_columns:
    bar = column.stripes[-1]
    x = bar.center().x
    via(x, bar.center().y, "m1", "m3")
    drain_x.setdefault(group, []).append(x)

# ---------------------------------------------------------------- followers
# Two rows with shared drains: row 1 is dummy, A, B, dummy and row 2 dummy,
# B, A, dummy, so the halves of xfa and xfb sit crosswise. Each dummy sits on
# its neighbouring source with its gate on VSS.
row1 = Placed(follower_row, X_FOLLOW, Y_R1)
row2 = Placed(follower_row, X_FOLLOW, Y_R2)
FA_1, FB_1 = Y_R1 + 0.3, Y_R1 + 1.2      # tracks over row 1
FB_2, FA_2 = Y_R2 + 0.3, Y_R2 + 1.2      # tracks over row 2
VREF_LOW, OUT_LOW = Y_R1 - 0.34, Y_R1 - 0.85
OUT_HIGH, VREF_HIGH = Y_R2 + 1.84, Y_R2 + 2.35
x_join = {"VREF": X_MAIN - 1.5, "OUT": X_MAIN - 0.5}   # left of the tail bank
# Each track runs only as far as the stripes and risers it joins, so fa and
# fb lie side by side over as little length as the rows allow.
X_FB_RISER = 7.4               # fb on up to xmb's gate
spine_fa = drain_x["A"][3]     # the A riser that goes on up as fa's spine, clear of fb's riser
spine_fb = drain_x["B"][0]     # the B riser that joins the two fb tracks
TRACK_SPAN = {
    FA_1: (drain_x["A"][0] - 0.2, drain_x["A"][-1] + 0.2),  # A risers, row 1's fa stripes
    FB_1: (spine_fb - 0.2, row1.stripes[-1].right + 0.1),   # B risers, row 1's fb stripes, xsf
    FB_2: (X_FB_RISER - 0.15, row2.stripes[1].right + 0.1),  # row 2's fb stripes, the riser
    FA_2: (spine_fa - 0.2, row2.stripes[-1].right + 0.1),    # row 2's fa stripes, xsg
}
for y, (left, right) in TRACK_SPAN.items():
    hline("m2", left, right, y)
# Each bus runs only as far as its last gate, 0.2 um wide, so that OUT
# carries little wiring.
for y, net, last in ((VREF_LOW, "VREF", 1), (OUT_LOW, "OUT", 2), (OUT_HIGH, "OUT", 1), (VREF_HIGH, "VREF", 2)):
    hline("m2", x_join[net] - 0.15, row1.gates[last].center().x + 0.15, y, width=0.2)

for row, nets, gates, pad_y, inward in (
        (row1, ["fa", "fa", "VDD", "fb", "fb"], ["fa", "VREF", "OUT", "fb"], Y_R1 - 0.34, -1),
        (row2, ["fb", "fb", "VDD", "fa", "fa"], ["fb", "OUT", "VREF", "fa"], Y_R2 + 1.84, 1)):
    tracks = {"fa": FA_1 if row is row1 else FA_2, "fb": FB_1 if row is row1 else FB_2}
    for stripe, net in zip(row.stripes, nets):
        if net in tracks:
            via(stripe.center().x, tracks[net], "m1", "m2")
    for index, (gate, net) in enumerate(zip(row.gates, gates)):
        x = gate.center().x
        if inward < 0:
            box("poly", gate.left, pad_y - 0.16, gate.right, gate.bottom)
        else:
            box("poly", gate.left, gate.top, gate.right, pad_y + 0.16)
        poly_contact(x, pad_y)
        if net in ("fa", "fb"):
            # dummy gates on VSS: the left ones on Metal1 down the empty
            # tail column to the bottom rail, the right ones on Metal2 east
            # to the Metal4 strap at the right edge
            if index == 0:
                box("m1", X_DUMMY_VSS - 0.1, pad_y - 0.08, x + 0.08, pad_y + 0.08)
            else:
                # row 2's goes up to Metal4 between the switch feeds
                x_up, y_run = (X_VSS, pad_y) if row is row1 else (X_VSS - 0.7, pad_y - 0.09)
                via(x, pad_y, "m1", "m2")
                hline("m2", x - 0.15, x_up + 0.15, y_run, width=0.2)
                via(x_up, y_run, "m2", "m4")
                hline("m4", x_up - 0.15, X_VSS + 0.15, y_run)
        else:
            bus = {("VREF", -1): VREF_LOW, ("OUT", -1): OUT_LOW, ("OUT", 1): OUT_HIGH, ("VREF", 1): VREF_HIGH}[(net, inward)]
            box("m1", x - 0.1, min(pad_y, bus), x + 0.1, max(pad_y, bus))
            via(x, bus, "m1", "m2")

vline("m1", X_DUMMY_VSS, Y_TAP, Y_R2 + 1.84 + 0.08, width=0.2)

# join the drains of both rows and tie them to the supply plate
drain = row1.stripes[2].center().x
box("m1", drain - 0.08, Y_R1 + 1.5, drain + 0.08, Y_R2)
via(drain, (Y_R1 + 1.5 + Y_R2) / 2, "m1", "m5")

# join the gate buses of both rows left of the tail bank
for net, low, high in (("OUT", OUT_LOW, OUT_HIGH), ("VREF", VREF_LOW, VREF_HIGH)):
    x = x_join[net]
    vline("m3", x, low - 0.15, high + 0.15)
    via(x, low, "m2", "m3")
    via(x, high, "m2", "m3")
pin("OUT", "m3", x_join["OUT"] - 0.15, OUT_LOW + 1.0, x_join["OUT"] + 0.15, OUT_LOW + 1.4)
pin("VREF", "m3", x_join["VREF"] - 0.15, VREF_LOW + 1.0, x_join["VREF"] + 0.15, VREF_LOW + 1.4)

# ---------------------------------------------------------------- risers
# Every follower column rises to its track over row 1; one of each group
# goes on up as the spine of its node. fa's spine is an A column near the
# middle, so that fb's riser to the return pair has no fa beside it.
for x in drain_x["A"]:
    vline("m3", x, Y_TAIL + 5.4, FA_1 + 0.15)
    via(x, FA_1, "m2", "m3")
for x in drain_x["B"]:
    vline("m3", x, Y_TAIL + 5.4, FB_1 + 0.15)
    via(x, FB_1, "m2", "m3")
via(spine_fa, FA_2, "m2", "m3")
vline("m3", spine_fb, Y_TAIL + 5.4, FB_2 + 0.15)
via(spine_fb, FB_2, "m2", "m3")

# ---------------------------------------------------------------- integrating pair
# One row with shared sources: dummy, A, B, B, A, dummy. The dummies have
# their drains and sources on ia and their gates on the tail, so they stay off.
# The fa bus and the tracks sit right above the row, the A and dummy gates
# contacted just over the channel, so that no gate poly climbs into the
# return pair's corridor above.
pair_i = Placed(integrator_row, X_MAIN, Y_INT)
IA_TRACK, FA_BUS, ITAIL_TRACK, KF_TRACK = Y_INT + 0.5, Y_INT + 1.25, Y_INT + 1.8, Y_INT + 2.35
GB_BUS = Y_INT - 0.34
x_end = pair_i.stripes[-1].right
# The fingers are 1 um tall: each stripe's first metal runs up over the
# tracks.
for stripe in pair_i.stripes:
    box("m1", stripe.left, stripe.bottom, stripe.right, KF_TRACK + 0.15)
for y in (IA_TRACK, KF_TRACK):
    hline("m2", pair_i.stripes[0].left - 0.1, x_end + 0.1, y)
hline("m2", pair_i.stripes[0].left - 0.1, drain_x["I"][0] + 0.2, ITAIL_TRACK)
for stripe, net in zip(pair_i.stripes, ["ia", "ia", "itail", "kf", "itail", "ia", "ia"]):
    y = {"ia": IA_TRACK, "itail": ITAIL_TRACK, "kf": KF_TRACK}[net]
    via(stripe.center().x, y, "m1", "m2")
for gate, net in zip(pair_i.gates, ["itail", "fa", "gb", "gb", "fa", "itail"]):
    x = gate.center().x
    if net == "gb":
        box("poly", gate.left, GB_BUS - 0.16, gate.right, gate.bottom)
        poly_contact(x, GB_BUS)
        via(x, GB_BUS, "m1", "m2")
    else:
        # fa gates on the fa bus, dummy gates straight on the tail track
        y = FA_BUS if net == "fa" else ITAIL_TRACK
        box("poly", gate.left, gate.top, gate.right, y + 0.16)
        poly_contact(x, y)
        via(x, y, "m1", "m2")
hline("m2", pair_i.gates[1].center().x - 0.2, pair_i.gates[4].center().x + 0.2, FA_BUS)
vline("m3", spine_fa, FA_1, FA_BUS + 0.15)
via(spine_fa, FA_BUS, "m2", "m3")

# integrator tail up from xit
x_itail = drain_x["I"][0]
vline("m3", x_itail, Y_TAIL + 5.4, ITAIL_TRACK + 0.15)
via(x_itail, ITAIL_TRACK, "m2", "m3")

# ---------------------------------------------------------------- hold switches
# xsg | xsf share their drain gb, right of the pair: fa from row 2's track,
# fb from row 1's (row 2's fb track ends at its own stripes), held and
# heldb from the inverters above.
X_SWITCH = 21.2
Y_SWITCH = Y_INT - 0.1
switches = Placed(switch_pair, X_SWITCH, Y_SWITCH)
s_fa, s_gb, s_fb = switches.stripes
hline("m2", pair_i.gates[2].center().x - 0.2, s_gb.center().x + 0.15, GB_BUS)
box("m1", s_gb.center().x - 0.1, GB_BUS, s_gb.center().x + 0.1, s_gb.top)
via(s_gb.center().x, GB_BUS, "m1", "m2")
Y_FEED = GB_BUS - 0.56
for stripe, track in ((s_fa, FA_2), (s_fb, FB_1)):
    x = stripe.center().x
    hline("m2", TRACK_SPAN[track][1] - 0.3, x + 0.2, track)
    via(x, track, "m2", "m3")
    vline("m3", x, track, Y_FEED)
    via(x, Y_FEED, "m1", "m3")
    box("m1", x - 0.08, Y_FEED, x + 0.08, stripe.top)
x_held = {}
for gate, net, pad_y in zip(switches.gates, ["held", "heldb"], [Y_SWITCH + 0.65, Y_SWITCH + 1.15]):
    x = gate.center().x
    box("poly", gate.left, gate.top, gate.right, pad_y + 0.15)
    poly_contact(x, pad_y)
    via(x, pad_y, "m1", "m3")
    x_held[net] = (x, pad_y)

# ---------------------------------------------------------------- mirror load
# xlb | xla share the supply source: kf on the left, ia on the right. A short
# poly bridge over the source joins the gates, fed from the ia track below.
X_P1 = 5.0
load = Placed(mirror, X_P1, Y_P1)
l_kf, l_vdd, l_ia = load.stripes
x_bridge = l_vdd.center().x - 0.6
box("poly", l_vdd.center().x - 0.7, load.gates[0].top - 0.01, l_vdd.center().x + 0.7, load.gates[0].top + 0.3)
poly_contact(x_bridge, load.gates[0].top + 0.15)
via(x_bridge, load.gates[0].top + 0.15, "m1", "m3")
vline("m3", x_bridge, IA_TRACK, load.gates[0].top + 0.15)
via(x_bridge, IA_TRACK, "m2", "m3")
via(l_vdd.center().x, Y_P1 + 0.5, "m1", "m5")

# drain ia down to the pair's right-hand ia stripe
s_ia = pair_i.stripes[-1]
y_jog = Y_INT + 4.75
box("m1", s_ia.left, s_ia.top, s_ia.right, y_jog + 0.08)
box("m1", s_ia.left, y_jog - 0.08, l_ia.right, y_jog + 0.08)
box("m1", l_ia.left, y_jog - 0.08, l_ia.right, l_ia.bottom)

# ---------------------------------------------------------------- rhigh
# 300 kohm in six 16.1 um stripes, turned so that both heads face the
# mirror: kf on the right head, kg on the left.
resistor = pcell("rhigh", w="0.5u", l="16.1u", b=5)
resistor_trans = pya.DTrans(pya.DTrans.R180, pya.DVector(4.5, 17.3))
top.insert(pya.DCellInstArray(resistor.cell_index(), resistor_trans))
heads = sorted(shapes_of(resistor, "m1", resistor_trans), key=lambda b: b.center().x)
head_kg, head_kf = heads[0].center(), heads[-1].center()

# kf: pair's kf track, resistor head, xlb drain and the Ckf tower
x_kf = head_kf.x
hline("m2", x_kf - 0.15, pair_i.stripes[0].left, KF_TRACK)
KF_TOWER = 15.0
vline("m2", x_kf, KF_TOWER - 0.15, Y_P1 + 0.5 + 0.15)
via(x_kf, head_kf.y, "m1", "m2")
hline("m2", x_kf - 0.15, l_kf.center().x + 0.15, Y_P1 + 0.5)
via(l_kf.center().x, Y_P1 + 0.5, "m1", "m2")
via(x_kf, KF_TOWER, "m2", "m4")
hline("m4", 0.63, x_kf, KF_TOWER)

# ---------------------------------------------------------------- the node F
# F joins xma's drain, xpc's middle diffusion and xm2's drain, and all its
# wiring delays the return into IN. The three stand in one column at the
# left end of the PMOS rows, so that F is about 6 um of Metal1 alone: xm2 in
# the upper PMOS row with its drain at the left end, xpc left of it down
# beside the mirror load, and the return pair right above xpc in a notch of
# the well. No other wire runs
# along F, VBNK rises 5 um to its right, and the supply plate is four metals up.
X_F = 4.0                     # F's column: the middle stripes of xpc and of the pair

# xpc: IN, F, IN, two 3 um fingers; the gate pads below sit on one IN
# strap that also joins the outer stripes, so F's side stays clear. It stands
# in the slot left of the mirror load, from the resistor's head up to
# 0.62 um under the pair, and 0.21 um left of the load's active; F's stripe
# is then 0.74 um left of the pair's and joins it over the run to xm2.
X_DIODE = round(X_P1 - 0.21 - 3.06, 3)
Y_DIODE = Y_P1 - 0.02        # pSD 0.31 um over the resistor's EXTBlock (EXTB.c)
diode_pc = Placed(diode, X_DIODE, Y_DIODE)
pc_in0, pc_f, pc_in1 = diode_pc.stripes
Y_IN_STRAP = Y_DIODE - 0.32   # 0.35 um over the kf head's via
for gate in diode_pc.gates:
    x = gate.center().x
    box("poly", x - 0.15, Y_IN_STRAP - 0.15, x + 0.15, gate.bottom + 0.01)
    poly_contact(x, Y_IN_STRAP, m1_half=(0.15, 0.13))
box("m1", pc_in0.left, Y_IN_STRAP - 0.13, pc_in1.right, Y_IN_STRAP + 0.13)
for stripe in (pc_in0, pc_in1):
    box("m1", stripe.left, Y_IN_STRAP - 0.13, stripe.right, stripe.bottom)

# xm2 just right of xpc, its drain on the left; the kg pad below the gate at
# that end, so that kg comes from the resistor on the left without crossing
# VBNK, and the supply end runs up to the tap rail
comp = Placed(compensation, X_F + 1.8, Y_P2)
m2_f, m2_vdd = comp.stripes
x_kg_pad = comp.gates[0].left + 0.28
KG_PAD_Y = Y_P2 - 0.32
box("poly", x_kg_pad - 0.15, KG_PAD_Y - 0.15, x_kg_pad + 0.15, comp.gates[0].bottom + 0.01)
poly_contact(x_kg_pad, KG_PAD_Y)
via(x_kg_pad, KG_PAD_Y, "m1", "m4")
box("m1", m2_vdd.left, m2_vdd.bottom, m2_vdd.right, Y_NTAP + 0.1)

# the return pair above xpc, out of the well: tail, fa, F, fa, tail, fb,
# VDD. xma's two 1 um fingers share F, one small diffusion over xpc's; xmb,
# half of xma, is a third finger of the same width on the same tail, so the
# 2:1 ratio holds whatever the narrow-width shift. No dummy: one that LVS
# drops would hang its gate on the tail or F.
Y_PAIR = round(diode_pc.active.top + 0.62, 3)      # 0.31 um either side of the well edge
pair = Placed(return_pair, X_F - 1.53, Y_PAIR)
tail_a, f_pair, tail_b, vdd_b = pair.stripes
ma_left, ma_right, mb_gate = pair.gates

# F: up from xpc's middle to one run under the pair, which takes the pair's
# F stripe and goes on to xm2's drain, 0.2 um clear of xpc's IN stripe
Y_F_RUN = diode_pc.active.top + 0.28
box("m1", pc_f.left, pc_f.top, pc_f.right, Y_F_RUN + 0.08)
box("m1", f_pair.left, Y_F_RUN - 0.08, f_pair.right, f_pair.bottom)
box("m1", pc_f.left, Y_F_RUN - 0.08, m2_f.right, Y_F_RUN + 0.08)
box("m1", m2_f.left, m2_f.top, m2_f.right, Y_F_RUN + 0.08)

# gate pads above the pair: xma's two gates joined by a poly bridge over F
# and contacted over the left one, away from F; xmb's beside
PAD_Y = pair.active.top + 0.33    # 0.18 um over the stripes: xpb above stays under the top tap
box("poly", ma_left.left, ma_left.top - 0.01, ma_right.right, PAD_Y + 0.15)
poly_contact(ma_left.center().x, PAD_Y)
x_fb_pad = mb_gate.center().x
box("poly", x_fb_pad - 0.15, mb_gate.top - 0.01, x_fb_pad + 0.15, PAD_Y + 0.15)
poly_contact(x_fb_pad, PAD_Y)

# xmb's drain to the supply plate below the pair, 0.58 um right of F's run
# and under it, so that its via stack clears the tail strap
y_vdd_b = Y_F_RUN - 0.38
box("m1", vdd_b.left, y_vdd_b - 0.15, vdd_b.right, vdd_b.bottom)
via(vdd_b.center().x, y_vdd_b, "m1", "m5")

# xtail right of the pair, at xm2's well edge: its drain and both tail
# stripes of the pair on one short Metal2 strap over the pair
xtail = Placed(tail_cell, pair.active.right + 0.29, round(comp.active.top + 0.62, 3))
xt_tail, xt_vss = xtail.stripes
# xtail stays at xm2's well edge while the pair sits higher over the tall
# xpc: the strap lies across the pair's lower edge and xtail's top, its
# landings 0.18 um over F's run
Y_TAIL_STRAP = round(Y_F_RUN + 0.08 + 0.18 + 0.15, 3)
hline("m2", tail_a.center().x - 0.15, xt_tail.center().x + 0.15, Y_TAIL_STRAP, width=0.2)
for stripe in (tail_a, tail_b, xt_tail):
    via(stripe.center().x, Y_TAIL_STRAP, "m1", "m2")

# fb: row 2's track west to a riser left of fa's, up the mirror's left
# part to xmb's pad
vline("m3", X_FB_RISER, FB_2 - 0.15, PAD_Y + 0.15, width=0.2)
via(X_FB_RISER, FB_2, "m2", "m3")
via(X_FB_RISER, PAD_Y, "m2", "m3")
hline("m2", x_fb_pad - 0.15, X_FB_RISER + 0.15, PAD_Y)
via(x_fb_pad, PAD_Y, "m1", "m2")

# fa: from the integrating pair's left A gate up to xma's pad, west over the
# pair's pads on Metal2, one track above fb's
x_fa_riser = pair_i.gates[1].center().x
Y_FA_TOP = PAD_Y + 0.75      # 0.45 um over fb's pad track, which it runs along
via(x_fa_riser, FA_BUS, "m2", "m3")
vline("m3", x_fa_riser, FA_BUS, Y_FA_TOP + 0.15)
via(x_fa_riser, Y_FA_TOP, "m2", "m3")
x_fa_pad = ma_left.center().x
hline("m2", x_fa_pad - 0.15, x_fa_riser + 0.15, Y_FA_TOP)
box("m1", x_fa_pad - 0.08, PAD_Y, x_fa_pad + 0.08, Y_FA_TOP)
via(x_fa_pad, Y_FA_TOP, "m1", "m2")

# ---------------------------------------------------------------- kg
# left head of the resistor up to the Ckg tower, then east under the mirror's
# left end to xm2's pad
KG_TOWER = 19.4
x_kg = head_kg.x
via(x_kg, head_kg.y, "m1", "m4")
vline("m4", x_kg, head_kg.y, KG_TOWER)
hline("m4", 0.63, x_kg_pad + 0.15, KG_TOWER)
vline("m4", x_kg_pad, KG_TOWER - 0.15, KG_PAD_Y + 0.15)

# ---------------------------------------------------------------- sinks
# xti at the right under the hold capacitor, hold_ac at its right end; xpb
# above the return pair, IN at its left end over the pin. Both sources and
# xtail's meet on Metal1 at the top tap rail.
sink_ti = Placed(sink_ac, 11.46, Y_TI)
k_vss, k_ac = sink_ti.stripes
sink_pb = Placed(sink_in, 0.6, Y_PB)
k_in, k_vss_pb = sink_pb.stripes
box("m1", k_vss.left, xt_vss.top + 0.08, xt_vss.right, xt_vss.top + 0.24)
box("m1", xt_vss.left, xt_vss.top, xt_vss.right, xt_vss.top + 0.24)
box("m1", k_vss.left, xt_vss.top + 0.08, k_vss.right, k_vss.bottom)

# VBNK on Metal4 from its pin up a riser 7 um clear of F to the gates of
# xtail, xti and xpb
X_VBNK_RISER = 11.0
pads = []
x = X_VBNK_RISER
y = xtail.active.top + 0.24
box("poly", x - 0.15, xtail.gates[0].top - 0.01, x + 0.15, y + 0.15)
poly_contact(x, y)
pads.append((x, y))
x, y = sink_ti.gates[0].left + 0.22, sink_ti.gates[0].top + 0.15
box("poly", x - 0.15, sink_ti.gates[0].top - 0.01, x + 0.15, y + 0.15)
poly_contact(x, y)
pads.append((x, y))
# xpb's pad below its gate's right end, on the riser: above the gate there
# is no room under the top tap since xpb sits higher over the tall xpc
x, y = sink_pb.gates[0].right - 0.15, sink_pb.gates[0].bottom - 0.23
box("poly", x - 0.15, y - 0.15, x + 0.15, sink_pb.gates[0].bottom + 0.01)
poly_contact(x, y)
pads.append((x, y))
for x, y in pads:
    via(x, y, "m1", "m4")
    hline("m4", min(x, X_VBNK_RISER) - 0.15, max(x, X_VBNK_RISER) + 0.15, y)
hline("m4", x_vbnk - 0.15, X_VBNK_RISER + 0.15, Y_TAIL + 1.5)
# the riser ends where the channel's VBNK wire lands, as before xpb's pad
# moved down: a Metal4 end over xpb's gate
VBNK_LANDING = (10.5, 24.22)
hline("m4", VBNK_LANDING[0] - 0.15, X_VBNK_RISER + 0.15, VBNK_LANDING[1])
vline("m4", X_VBNK_RISER, Y_TAIL + 1.5, VBNK_LANDING[1] + 0.15)
pin("VBNK", "m4", x_vbnk - 0.15, Y_TAIL + 1.35, x_vbnk + 0.15, Y_TAIL + 1.65)

# IN: xpc's left stripe west and up the cell's edge, over the pin, to xpb's
# drain
Y_IN_RUN = diode_pc.active.center().y
box("m1", k_in.left, Y_IN_RUN - 0.08, pc_in0.right, Y_IN_RUN + 0.08)
box("m1", k_in.left, Y_IN_RUN - 0.08, k_in.right, k_in.bottom)
pin("IN", "m1", 0.67, 21.99, 0.83, 22.29)

# ---------------------------------------------------------------- hold logic
# Two inverters: PMOS beside xm2 with gate pads below, NMOS above the sinks
# with gate pads below. hold_ac, held and heldb cross between them on Metal2
# to Metal4.
chain_p = Placed(inverter_p, 18.45, Y_P2)                # held | VDD | heldb
input_n = Placed(inverter_n_cell, 19.4, Y_LOGIC)         # xin: heldb | VSS
inverter_n = Placed(inverter_n_cell, 15.6, Y_LOGIC)      # xhn: held | VSS


def pad_below(gate, device):
    """Poly pad and contact under a gate finger, clear of the stripes; returns its centre."""
    x, y = gate.center().x, device.active.bottom - 0.33
    box("poly", x - 0.15, y - 0.15, x + 0.15, gate.bottom + 0.01)
    poly_contact(x, y)
    return x, y


def stripe_up(stripe, y_to):
    box("m1", stripe.left, stripe.bottom, stripe.right, y_to)


# PMOS: supply up to the tap rail, gate pads below
Y_DRAIN_P = Y_P2 + 0.55
stripe_up(chain_p.stripes[1], Y_NTAP + 0.1)
heldb_g, ac_p = (pad_below(gate, chain_p) for gate in chain_p.gates)
# heldb pad fans out downwards, hold_ac pad to the right
box("m1", heldb_g[0] - 0.08, heldb_g[1] - 0.57, heldb_g[0] + 0.08, heldb_g[1])
via(heldb_g[0], heldb_g[1] - 0.57, "m1", "m2")
x_ac_p = 20.505
box("m1", ac_p[0], ac_p[1] - 0.08, x_ac_p, ac_p[1] + 0.08)
via(x_ac_p, ac_p[1], "m1", "m4")
# drains up to their vias
p_held, p_heldb = chain_p.stripes[0], chain_p.stripes[2]
for stripe in (p_held, p_heldb):
    stripe_up(stripe, Y_DRAIN_P)
via(p_held.center().x, Y_DRAIN_P, "m1", "m2")
via(p_heldb.center().x, Y_DRAIN_P, "m1", "m3")

# held: switch xsg, PMOS drain, NMOS xhn drain
x_held_sw, y_held_sw = x_held["held"]
x_heldb_sw, y_heldb_sw = x_held["heldb"]
Y_HELD = Y_P1 + 0.45
X_HELD = 18.35
vline("m3", x_held_sw, y_held_sw, Y_HELD)
via(x_held_sw, Y_HELD, "m2", "m3")
hline("m2", X_HELD - 0.15, x_held_sw + 0.15, Y_HELD)
via(X_HELD, Y_HELD, "m2", "m3")
hline("m2", X_HELD - 0.15, p_held.center().x + 0.15, Y_DRAIN_P)
via(X_HELD, Y_DRAIN_P, "m2", "m3")
n_held, n_vss_inv = inverter_n.stripes
Y_DRAIN_N = Y_LOGIC + 0.15
vline("m3", X_HELD, Y_HELD, Y_DRAIN_N)
hline("m3", n_held.center().x - 0.15, X_HELD + 0.15, Y_DRAIN_N)
via(n_held.center().x, Y_DRAIN_N, "m1", "m3")

# heldb: switch xsf, PMOS drain and inverter gate, NMOS xin drain, xhn gate
Y_HELDB = heldb_g[1] - 0.57
vline("m3", x_heldb_sw, y_heldb_sw, Y_HELDB)
via(x_heldb_sw, Y_HELDB, "m2", "m3")
hline("m2", heldb_g[0] - 0.15, x_heldb_sw + 0.15, Y_HELDB)
x_hb = p_heldb.center().x
via(x_hb, Y_HELDB, "m2", "m3")
Y_HELDB_N = Y_TI
vline("m3", x_hb, Y_HELDB, Y_DRAIN_N)
n_heldb, n_vss = input_n.stripes
hline("m3", n_heldb.center().x - 0.15, x_hb + 0.15, Y_DRAIN_N)
via(n_heldb.center().x, Y_DRAIN_N, "m1", "m3")
inv_gate = pad_below(inverter_n.gates[0], inverter_n)
via(x_hb, Y_HELDB_N, "m2", "m3")
hline("m2", inv_gate[0] - 0.15, x_hb + 0.15, Y_HELDB_N)
via(inv_gate[0], Y_HELDB_N, "m1", "m2")
box("m1", inv_gate[0] - 0.08, Y_HELDB_N, inv_gate[0] + 0.08, inv_gate[1])

# NMOS supplies up to the top tap rail
for stripe in (n_vss, n_vss_inv, k_vss, k_vss_pb):
    stripe_up(stripe, Y_TOPTAP + 0.1)

# hold_ac on Metal4: the Ch tower, xip gate, xin gate and the sink's drain
CH_TOWER = (20.2, 19.2)
ac_n = pad_below(input_n.gates[0], input_n)
x_ac_n = 20.405
box("m1", ac_n[0], ac_n[1] - 0.08, x_ac_n, ac_n[1] + 0.08)
via(x_ac_n, ac_n[1], "m1", "m4")
y_sink_drain = k_ac.center().y
via(k_ac.center().x, y_sink_drain, "m1", "m4")
vline("m4", CH_TOWER[0], CH_TOWER[1], ac_n[1] + 0.15)
hline("m4", CH_TOWER[0] - 0.15, x_ac_p + 0.15, ac_p[1])
hline("m4", CH_TOWER[0] - 0.15, x_ac_n + 0.15, ac_n[1])
hline("m4", CH_TOWER[0] - 0.15, k_ac.center().x + 0.15, y_sink_drain)

# HOLD: the port at the right edge, up to Ch's bottom plate overhead
Y_HOLD = Y_NTAP + 0.6
X_HOLD = 21.8
hline("m2", X_HOLD - 0.15, WIDTH, Y_HOLD)
via(X_HOLD, Y_HOLD, "m2", "m5")
pin("HOLD", "m2", WIDTH - 0.4, Y_HOLD - 0.15, WIDTH, Y_HOLD + 0.15)

# ---------------------------------------------------------------- wells and taps
# One well for every PMOS, tapped along its top right of the notch that
# holds the return pair and xtail (xpc's own well rises 0.2 um into the
# notch); a substrate tap rail above the NMOS logic, strapped to the bottom
# rail on Metal4 at the right edge.
WELL_LEFT, WELL_RIGHT = 0.29, WIDTH - 0.3
well_bottom = Y_P1 - 0.31
well_top = Y_NTAP + 0.76
notch_bottom = comp.active.top + 0.31
notch_right = xtail.active.right + 0.42
box("nwell", WELL_LEFT, well_bottom, WELL_RIGHT, notch_bottom)
box("nwell", notch_right, notch_bottom - 0.01, WELL_RIGHT, well_top)
X_NTAP = notch_right + 0.3
ntap = pcell("ntap1", w=f"{WELL_RIGHT - 1.25 - X_NTAP:.2f}u", l="0.52u")
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(X_NTAP, Y_NTAP))))
box("m1", X_NTAP, Y_NTAP, WELL_RIGHT - 0.3, Y_NTAP + 0.52)
pin("VDD", "m1", WELL_RIGHT - 1.3, Y_NTAP, WELL_RIGHT - 0.3, Y_NTAP + 0.52)
via(X_NTAP + 1.4, Y_NTAP + 0.26, "m1", "m5")

# the top tap starts right of xpb, whose gate now comes within 0.3 um of its
# pSD (pSD.j); the rail still reaches xpb's source
top_tap = pcell("ptap1", w="10.9u", l="0.3u")
top.insert(pya.DCellInstArray(top_tap.cell_index(), pya.DTrans(pya.DVector(11.6, Y_TOPTAP))))
box("m1", 10.5, Y_TOPTAP, WIDTH - 0.05, Y_TOPTAP + 0.3)
box("m1", X_MAIN - 0.3, Y_TAP, WIDTH - 0.05, Y_TAP + 0.3)
via(X_VSS, Y_TAP + 0.15, "m1", "m4")
via(X_VSS, Y_TOPTAP + 0.15, "m1", "m4")
vline("m4", X_VSS, Y_TAP + 0.15, Y_TOPTAP + 0.15)

# ---------------------------------------------------------------- capacitors
# Ckf over the lower part, Ckg and Ch side by side over the upper part. Ckf
# and Ckg share one supply plate on Metal5, which shields every wire below
# from kf and kg; Ch's plate is HOLD.
ckf = pcell("cmim", w=f"{CKF_W}u", l=f"{CKF_L}u")
ckg = pcell("cmim", w=f"{CKG_W}u", l=f"{CKG_L}u")
ch = pcell("cmim", w=f"{CH_SIDE}u", l=f"{CH_SIDE}u")
CH_LEFT = MIM_RIGHT - CH_SIDE
CH_BOTTOM = HEIGHT - 0.6 - CH_SIDE
for cell, x, y in ((ckf, MIM_LEFT, CKF_BOTTOM), (ckg, MIM_LEFT, CKG_BOTTOM), (ch, CH_LEFT, CH_BOTTOM)):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
box("m5", MIM_LEFT - 0.6, CKF_BOTTOM + CKF_L, MIM_LEFT + CKG_W + 0.6, CKG_BOTTOM)


TOWER_X = 0.63
tower(TOWER_X, KF_TOWER, MIM_LEFT + 0.5, KF_TOWER)
tower(TOWER_X, KG_TOWER, MIM_LEFT + 0.5, KG_TOWER)
tower(CH_TOWER[0], CH_TOWER[1], CH_TOWER[0], CH_BOTTOM + 0.5)

# ---------------------------------------------------------------- write
block.write()
