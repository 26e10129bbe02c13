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
return_pair = pcell("nmos", w="4u", l="1u", ng=2)          # xma | xmb
integrator_row = pcell("nmos", w="6u", l="2u", ng=6)       # D A B B A D, 1 um fingers
mirror = pcell("pmos", w="2u", l="8u", ng=2)               # xla | xlb
diode = pcell("pmos", w="6u", l="1u", ng=2)                # xpc, two fingers
compensation = pcell("pmos", w="0.15u", l="10u", ng=1)     # xm2
sinks = pcell("nmos", w="0.3u", l="10u", ng=2)             # xpb | xti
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
Y_P2 = 20.5          # compensation device, PMOS gates
Y_NTAP = 21.45
Y_SINK = 22.6       # xpb | xti
Y_LOGIC = 23.75      # NMOS inverters
Y_TOPTAP = 24.75
X_MAIN = 5.7         # left edge of the tail bank and the integrating pair
X_FOLLOW = 8.0       # follower rows
PITCH = 1.36         # tail columns; neighbouring gates merge into one sheet

# ---------------------------------------------------------------- tail bank
# Five units each for the two followers, interleaved with equal centroids
# within half a column, the return tail at the left end and the integrator
# tail at the right end. One poly sheet is the common gate VBNK.
ROW = "TABBABAABBA"
tail_columns = []
for index, group in enumerate(ROW):
    tail_columns.append((group, Placed(unit, X_MAIN + PITCH * index, Y_TAIL, rotated=True)))
x_it = X_MAIN + PITCH * (len(ROW) - 1) + 1.29
tail_columns.append(("I", Placed(unit_small, x_it, Y_TAIL, rotated=True)))

# tie the sources to the ground rail over the substrate tap
tap = pcell("ptap1", w="15.6u", l="0.3u")
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(X_MAIN - 0.3, Y_TAP))))
box("m1", X_MAIN - 0.3, Y_TAP, X_MAIN - 0.3 + 15.6, Y_TAIL + 0.23)
pin("VSS", "m1", X_MAIN - 0.3, Y_TAP, X_MAIN + 0.3, Y_TAP + 0.3)

# contact the gate sheet at its left end
x_vbnk = X_MAIN - 0.6
box("poly", x_vbnk - 0.15, Y_TAIL + 1.0, X_MAIN - 0.1, Y_TAIL + 2.0)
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
# B, A, dummy, so the halves of xfa and xfb sit crosswise. Each dummy is tied
# whole to its neighbouring source.
row1 = Placed(follower_row, X_FOLLOW, Y_R1)
row2 = Placed(follower_row, X_FOLLOW, Y_R2)
FA_1, FB_1 = Y_R1 + 0.3, Y_R1 + 1.2      # tracks over row 1
FB_2, FA_2 = Y_R2 + 0.3, Y_R2 + 1.2      # tracks over row 2
VREF_LOW, OUT_LOW = Y_R1 - 0.34, Y_R1 - 0.85
OUT_HIGH, VREF_HIGH = Y_R2 + 1.84, Y_R2 + 2.35
x_join = {"VREF": X_MAIN - 1.5, "OUT": X_MAIN - 0.5}   # left of the tail bank
for y in (FA_1, FB_1, FB_2, FA_2):
    hline("m2", X_FOLLOW, row1.stripes[-1].right + 0.1, y)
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
            # tie the dummy gate to its outer source
            stripe = row.stripes[0] if index == 0 else row.stripes[-1]
            sx = stripe.center().x
            box("m1", min(sx, x) - 0.08, pad_y - 0.08, max(sx, x) + 0.08, pad_y + 0.08)
            box("m1", sx - 0.08, min(pad_y, stripe.bottom), sx + 0.08, max(pad_y, stripe.top))
        else:
            bus = {("VREF", -1): VREF_LOW, ("OUT", -1): OUT_LOW, ("OUT", 1): OUT_HIGH, ("VREF", 1): VREF_HIGH}[(net, inward)]
            box("m1", x - 0.1, min(pad_y, bus), x + 0.1, max(pad_y, bus))
            via(x, bus, "m1", "m2")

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

# ---------------------------------------------------------------- return pair
# xma and xmb share their source, the tail, turned upright left of the
# followers: drain f at the bottom, supply at the top. Gates reach out to
# the left: fa on the lower finger, fb on the upper.
Y_PAIR = 8.28
pair = Placed(return_pair, X_MAIN, Y_PAIR, rotated=True)
f_bar, tail_bar, vdd_bar = pair.stripes
FA_FEED = pair.gates[0].center().y
x_pair_gate = X_MAIN - 0.55
for gate in pair.gates:
    y = gate.center().y
    box("poly", x_pair_gate - 0.15, y - 0.3, gate.left + 0.01, y + 0.3)
    poly_contact(x_pair_gate, y)
    via(x_pair_gate, y, "m1", "m2")
x_f = X_MAIN + 1.2
via(x_f, f_bar.center().y, "m1", "m4")
via(X_MAIN + 0.5, vdd_bar.center().y, "m1", "m5")

# ---------------------------------------------------------------- risers
# Every follower column rises to its track over row 1; one of each group
# goes on up as the spine of its node.
spine_fa = drain_x["A"][0]
spine_fb = drain_x["B"][0]
for x in drain_x["A"]:
    vline("m3", x, Y_TAIL + 5.4, FA_1 + 0.15)
    via(x, FA_1, "m2", "m3")
for x in drain_x["B"]:
    vline("m3", x, Y_TAIL + 5.4, FB_1 + 0.15)
    via(x, FB_1, "m2", "m3")
hline("m2", spine_fa - 0.2, X_FOLLOW + 0.2, FA_1)
hline("m2", spine_fa - 0.2, X_FOLLOW + 0.2, FA_2)
hline("m2", x_pair_gate - 0.2, spine_fa + 0.2, FA_FEED)
hline("m2", x_pair_gate - 0.2, X_FOLLOW + 0.2, FB_2)
for y in (FA_FEED, FA_2):
    via(spine_fa, y, "m2", "m3")
vline("m3", spine_fb, Y_TAIL + 5.4, FB_2 + 0.15)
via(spine_fb, FB_2, "m2", "m3")

# return tail up to the shared source of xma and xmb
x_tail = drain_x["T"][0]
vline("m3", x_tail, Y_TAIL + 5.4, tail_bar.center().y)
via(x_tail, tail_bar.center().y, "m1", "m3")

# ---------------------------------------------------------------- integrating pair
# One row with shared sources: dummy, A, B, B, A, dummy. The dummies have
# their drains and sources on ia and their gates on the tail, so they stay off.
pair_i = Placed(integrator_row, X_MAIN, Y_INT)
IA_TRACK, ITAIL_TRACK, KF_TRACK = Y_INT + 0.5, Y_INT + 1.5, Y_INT + 2.5
GB_BUS, FA_BUS = Y_INT - 0.34, Y_INT + 4.34
x_end = pair_i.stripes[-1].right
# The fingers are 1 um tall: each stripe's first metal runs up over the
# three tracks.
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
        box("poly", gate.left, gate.top, gate.right, FA_BUS + 0.16)
        poly_contact(x, FA_BUS)
        if net == "fa":
            via(x, FA_BUS, "m1", "m2")
        else:
            # run down over the dummy's own channel to the tail track
            box("m1", x - 0.08, ITAIL_TRACK, x + 0.08, FA_BUS)
            via(x, ITAIL_TRACK, "m1", "m2")
hline("m2", spine_fa - 0.2, pair_i.gates[4].center().x + 0.2, FA_BUS)
vline("m3", spine_fa, FA_1, FA_BUS + 0.15)
via(spine_fa, FA_BUS, "m2", "m3")

# integrator tail up from xit
x_itail = drain_x["I"][0]
vline("m3", x_itail, Y_TAIL + 5.4, ITAIL_TRACK + 0.15)
via(x_itail, ITAIL_TRACK, "m2", "m3")

# ---------------------------------------------------------------- hold switches
# xsg | xsf share their drain gb, right of the pair: fa from row 2's track,
# fb from row 2's track, held and heldb from the inverters above.
X_SWITCH = 21.2
Y_SWITCH = Y_INT - 0.1
switches = Placed(switch_pair, X_SWITCH, Y_SWITCH)
s_fa, s_gb, s_fb = switches.stripes
hline("m2", pair_i.gates[2].center().x - 0.2, s_gb.center().x + 0.15, GB_BUS)
box("m1", s_gb.center().x - 0.1, GB_BUS, s_gb.center().x + 0.1, s_gb.top)
via(s_gb.center().x, GB_BUS, "m1", "m2")
Y_FEED = GB_BUS - 0.56
for stripe, track in ((s_fa, FA_2), (s_fb, FB_2)):
    x = stripe.center().x
    hline("m2", X_FOLLOW, x + 0.2, track)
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

# ---------------------------------------------------------------- xpc
# The diode from F into IN: two fingers, IN outside, F in the middle.
X_PC = 0.6
diode_pc = Placed(diode, X_PC, Y_P1)
pc_in0, pc_f, pc_in1 = diode_pc.stripes
y_pc = diode_pc.gates[0].top + 0.16
for gate in diode_pc.gates:
    box("poly", gate.left, gate.top - 0.01, gate.right, y_pc + 0.15)
    poly_contact(gate.center().x, y_pc)
box("m1", pc_in0.left, y_pc - 0.08, pc_in1.right, y_pc + 0.08)
for stripe in (pc_in0, pc_in1):
    box("m1", stripe.left, stripe.top, stripe.right, y_pc)

# ---------------------------------------------------------------- compensation device
X_P2 = 5.6
comp = Placed(compensation, X_P2, Y_P2)
m2_f, m2_vdd = comp.stripes
x_kg_pad = comp.gates[0].left + 0.5
y_kg_pad = comp.gates[0].top + 0.15
box("poly", x_kg_pad - 0.15, comp.gates[0].top - 0.01, x_kg_pad + 0.15, y_kg_pad + 0.15)
poly_contact(x_kg_pad, y_kg_pad)
via(x_kg_pad, y_kg_pad, "m1", "m4")

# kg: left head of the resistor, the Ckg tower and the compensation gate
KG_TOWER = 23.5
x_kg = head_kg.x
via(x_kg, head_kg.y, "m1", "m4")
vline("m4", x_kg, head_kg.y, KG_TOWER)
hline("m4", 0.63, x_kg + 0.15, KG_TOWER)
hline("m4", x_kg - 0.15, x_kg_pad, y_kg_pad)

# f: drain of xma up to xm2's drain and the middle of xpc
y_f = Y_P2 - 0.3
vline("m4", x_f, f_bar.center().y, y_f + 0.15)
hline("m4", pc_f.center().x - 0.15, x_f + 0.15, y_f)
via(m2_f.center().x, y_f, "m1", "m4")
box("m1", m2_f.left, y_f, m2_f.right, m2_f.top)
via(pc_f.center().x, y_f, "m1", "m4")

# ---------------------------------------------------------------- sinks
# xpb | xti share their source: IN at the left end beside xpc, hold_ac at the
# right end under the hold capacitor. Gates from VBNK on Metal4.
sinks_row = Placed(sinks, X_PC, Y_SINK)
k_in, k_vss, k_ac = sinks_row.stripes
y_vbnk = sinks_row.gates[0].top + 0.15
x_vbnk_riser = 7.5
pads = [x_vbnk_riser, sinks_row.gates[1].left + 0.3]
for gate, x in zip(sinks_row.gates, pads):
    box("poly", x - 0.15, gate.top - 0.01, x + 0.15, y_vbnk + 0.15)
    poly_contact(x, y_vbnk)
via(pads[0], y_vbnk, "m1", "m4")
via(pads[1], y_vbnk, "m1", "m2")
hline("m2", pads[0] - 0.15, pads[1] + 0.15, y_vbnk)
hline("m4", x_vbnk - 0.15, x_vbnk_riser + 0.15, Y_TAIL + 1.5)
vline("m4", x_vbnk_riser, Y_TAIL + 1.5, y_vbnk)
pin("VBNK", "m4", x_vbnk - 0.15, Y_TAIL + 1.35, x_vbnk + 0.15, Y_TAIL + 1.65)

# IN: the diode's outer stripes down to the sink's drain
box("m1", pc_in0.left, y_pc, pc_in0.right, k_in.bottom + 0.1)
pin("IN", "m1", pc_in0.left, y_pc + 0.1, pc_in0.right, y_pc + 0.4)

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
Y_HELDB_N = Y_SINK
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
for stripe in (n_vss, n_vss_inv, k_vss):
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
# One well for every PMOS, tapped along its top; a substrate tap rail above
# the NMOS logic, strapped to the bottom rail on Metal4 at the right edge.
WELL_LEFT, WELL_RIGHT = 0.29, WIDTH - 0.3
well_bottom = Y_P1 - 0.31
well_top = Y_NTAP + 0.76
box("nwell", WELL_LEFT, well_bottom, WELL_RIGHT, well_top)
X_NTAP = 4.2            # clear of xpc's gate pads
ntap = pcell("ntap1", w=f"{WELL_RIGHT - 1.25 - X_NTAP:.2f}u", l="0.52u")
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(X_NTAP, Y_NTAP))))
box("m1", X_P1, Y_NTAP, WELL_RIGHT - 0.3, Y_NTAP + 0.52)
pin("VDD", "m1", WELL_RIGHT - 1.3, Y_NTAP, WELL_RIGHT - 0.3, Y_NTAP + 0.52)
stripe_up(m2_vdd, Y_NTAP + 0.1)
via(10.0, Y_NTAP + 0.26, "m1", "m5")

top_tap = pcell("ptap1", w="12u", l="0.3u")
top.insert(pya.DCellInstArray(top_tap.cell_index(), pya.DTrans(pya.DVector(10.5, Y_TOPTAP))))
box("m1", 10.5, Y_TOPTAP, WIDTH - 0.05, Y_TOPTAP + 0.3)
X_VSS = WIDTH - 0.2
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
