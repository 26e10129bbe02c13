# Discriminator layout
import os
import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("disc")

ACTIV, POLY, CONT, M1, M2, M3 = (ly.layer(1, 0), ly.layer(5, 0), ly.layer(6, 0),
                                 ly.layer(8, 0), ly.layer(10, 0), ly.layer(30, 0))
VIA1, VIA2, NWELL, PSD = ly.layer(19, 0), ly.layer(29, 0), ly.layer(31, 0), ly.layer(14, 0)
PIN = {M1: ly.layer(8, 2), M2: ly.layer(10, 2), M3: ly.layer(30, 2)}
TEXT = {M1: ly.layer(8, 25), M2: ly.layer(10, 25), M3: ly.layer(30, 25)}


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hline(layer, x0, x1, y, w):
    box(layer, x0, y - w / 2, x1, y + w / 2)


def vline(layer, x, y0, y1, w):
    box(layer, x - w / 2, y0, x + w / 2, y1)


def via1(x, y, wide=False):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if wide:
        box(M1, x - 0.225, y - 0.105, x + 0.225, y + 0.105)
    else:
        box(M1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    box(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    box(M3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


# Metal1 to Metal3 at one point, with enough Metal2 for its area rule
def stack(x, y, wide=False):
    via1(x, y, wide)
    via2(x, y)
    box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def polycon(x, y):
    box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(M1, x - 0.13, y - 0.08, x + 0.13, y + 0.08)


# kit transistor with its Activ corner at (x, y): its strips' centres and its gates
def mos(kind, w, l, ng, x, y):
    cell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    m1 = pya.Region(cell.begin_shapes_rec(ly.layer(8, 0))).merged()
    poly = pya.Region(cell.begin_shapes_rec(ly.layer(5, 0))).merged()
    act = pya.Region(cell.begin_shapes_rec(ACTIV)).merged().bbox().to_dtype(ly.dbu)
    strips = sorted(x + p.bbox().to_dtype(ly.dbu).center().x for p in m1.each())
    gates = sorted((x + b.left, x + b.right, y + b.bottom, y + b.top)
                   for b in (p.bbox().to_dtype(ly.dbu) for p in poly.each()))
    return {"s": strips, "g": gates, "y0": y, "y1": y + act.height()}


# poly strap over all fingers above the Activ, with one contact at xc
def gate_top(dev, xc):
    g = dev["g"]
    ys = dev["y1"] + 0.15
    box(POLY, g[0][0], ys, g[-1][1], ys + 0.3)
    polycon(xc, ys + 0.15)
    return ys + 0.15


def label(layer, x, y, name):
    box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(TEXT[layer]).insert(pya.DText(name, x, y))
    top.shapes(PIN[layer]).insert(pya.DText(name, x, y))


# rows, bottom to top
GAP = 1.1
R1, R2, R3, R4 = 0.0, 2.1, 4.2, 6.3
R5 = R4 + 1.0 + GAP
R6 = R5 + 2.9
R7 = R6 + 1.7
R8 = R7 + 1.7
XS = 8.88

# trunk columns on Metal3
X_VSS6, X_TAILBIAS, X_TA, X_VBND6, X_TB, X_VDDN, X_TAIL, X_S8, X_VSS, X_FEED, X_VBND = (
    -0.35, 0.45, 1.0, 1.6, 3.0, 4.43, 4.95, 5.55, 6.9, 9.03, 11.0)

# tail mirror and VBND stack, rows 1 to 3
mt, ms = [], []
for y in (R1, R2, R3):
    mt.append(mos("nmos", "6u", "1u", 6, 0.0, y))
    ms.append((mos("nmos", "1u", "2u", 1, XS, y), mos("nmos", "1u", "2u", 1, XS + 2.38, y)))
for dev in mt:
    y = dev["y0"]
    # sources on VSS, drains on tail, gates on tailbias
    hline(M2, -0.1, 8.58, y + 0.2, 0.2)
    hline(M2, -0.1, 8.58, y + 0.8, 0.2)
    for i, sx in enumerate(dev["s"]):
        via1(sx, y + (0.2 if i % 2 == 0 else 0.8))
    yc = gate_top(dev, 2.22)
    via1(2.22, yc)
    hline(M2, X_TAILBIAS - 0.15, 2.3, yc, 0.2)
    via2(X_TAILBIAS, yc)
    via2(X_VSS, y + 0.2)
    via2(X_TAIL, y + 0.8)
for a, b in ms:
    for dev in (a, b):
        yc = gate_top(dev, (dev["g"][0][0] + dev["g"][0][1]) / 2)
        via1((dev["g"][0][0] + dev["g"][0][1]) / 2, yc)
    hline(M2, 10.0, 12.8, yc, 0.2)
    via2(X_VBND, yc)
# stack runs up the column: feed at row 1 left, VSS at row 4 left
stack(X_FEED, R1 + 0.5)
vline(M1, 13.79, R1 + 1.0, R2, 0.16)
vline(M1, 9.03, R2 + 1.0, R3, 0.16)
vline(M1, 13.79, R3 + 1.0, R4, 0.16)

# row 4: tail diode, restorer limit, last stack units
md = mos("nmos", "1u", "1u", 1, 0.0, R4)
m8l = mos("nmos", "1u", "2u", 1, 4.96, R4)
ms8 = mos("nmos", "1u", "2u", 1, XS, R4)
ms7 = mos("nmos", "1u", "2u", 1, XS + 2.38, R4)
hline(M2, X_VSS6 - 0.2, 9.2, R4 + 0.2, 0.2)
via2(X_VSS6, R4 + 0.2)
for sx in (md["s"][0], m8l["s"][0], ms8["s"][0]):
    via1(sx, R4 + 0.2)
via2(X_VSS, R4 + 0.2)
yc = gate_top(md, 0.84)
vline(M1, md["s"][1], R4 + 1.0, yc + 0.08, 0.16)
hline(M1, X_TAILBIAS - 0.15, md["s"][1] + 0.08, yc, 0.16)
stack(X_TAILBIAS, yc, wide=True)
# s8 leaves on its trunk
via1(m8l["s"][1], R4 + 0.8)
hline(M2, X_S8 - 0.15, m8l["s"][1], R4 + 0.8, 0.2)
via2(X_S8, R4 + 0.8)
# VBND gates
for dev in (m8l, ms8, ms7):
    xg = (dev["g"][0][0] + dev["g"][0][1]) / 2
    gate_top(dev, xg)
    via1(xg, yc)
hline(M2, X_VBND6 - 0.15, 12.8, yc, 0.2)
via2(X_VBND, yc)
via2(X_VBND6, yc)

# row 5: input pair, ABBA with a dummy at each end
pair = [mos("nmos", "2.2u", "0.7u", 2, 2.16 * i, R5) for i in range(6)]
strips = sorted(set(round(s, 3) for d in pair for s in d["s"]))
ta = [round(pair[1]["s"][1], 3), round(pair[4]["s"][1], 3)]
tb = [round(pair[2]["s"][1], 3), round(pair[3]["s"][1], 3)]
hline(M2, X_TA - 0.15, ta[1] + 0.15, R5 - 0.05, 0.2)
hline(M2, strips[0] - 0.15, strips[-1] + 0.15, R5 + 0.45, 0.2)
hline(M2, X_TB - 0.15, tb[1] + 0.15, R5 + 0.95, 0.2)
for sx in strips:
    if sx in ta:
        via1(sx, R5 - 0.05)
    elif sx in tb:
        via1(sx, R5 + 0.95)
    else:
        via1(sx, R5 + 0.45)
via2(X_TA, R5 - 0.05)
via2(X_TAIL, R5 + 0.45)
via2(X_TB, R5 + 0.95)
# gates: INP on M1A and M1B, INN on M2A and M2B, dummies on their own tail strip
yp = R5 + 1.1 + 0.3
YINP, YINN = R5 + 1.75, R5 + 2.2
for d in (pair[1], pair[4]):
    xg = (d["g"][0][0] + d["g"][0][1]) / 2
    gate_top(d, xg)
    box(M1, xg - 0.145, yp - 0.08, xg + 0.145, YINP)
    via1(xg, YINP)
hline(M2, (pair[1]["g"][0][0] + pair[1]["g"][0][1]) / 2 - 0.15,
      (pair[4]["g"][0][0] + pair[4]["g"][0][1]) / 2 + 0.15, YINP, 0.2)
box(POLY, pair[2]["g"][0][0], yp - 0.15, pair[3]["g"][-1][1], yp + 0.15)
xinn = (pair[2]["g"][1][0] + pair[2]["g"][1][1]) / 2
polycon(xinn, yp)
vline(M1, xinn, yp, YINN, 0.16)
via1(xinn, YINN)
hline(M2, 3.4, xinn + 0.15, YINN, 0.2)
for d, sx in ((pair[0], pair[0]["s"][1]), (pair[5], pair[5]["s"][1])):
    xg = (d["g"][0][0] + d["g"][0][1]) / 2 if d is pair[5] else (d["g"][1][0] + d["g"][1][1]) / 2
    gate_top(d, xg)
    vline(M1, sx, R5 + 1.1, yp + 0.08, 0.16)
    hline(M1, min(sx, xg) - 0.08, max(sx, xg) + 0.08, yp, 0.16)

# row 6: gain-stage pull-down, idle clamp and the logic NMOS
m6 = mos("nmos", "0.8u", "2u", 1, 0.5, R6 - 0.5)
yg6 = gate_top(m6, X_VBND6 + 0.24)
stack(X_VBND6, yg6)
hline(M1, m6["s"][0], X_VSS6, R6 - 0.1, 0.16)
stack(X_VSS6, R6 - 0.1)
mfn = mos("nmos", "0.3u", "0.3u", 1, 3.6, R6)
m8 = mos("nmos", "0.15u", "0.13u", 1, 5.40, R6)
i1n = mos("nmos", "0.15u", "0.13u", 1, 6.57, R6)
i2n = mos("nmos", "0.15u", "0.13u", 1, 7.77, R6)
# TB to the clamp, VDD up on its own column
via1(mfn["s"][0], R6 + 0.15)
hline(M2, X_TB - 0.15, mfn["s"][0], R6 + 0.15, 0.2)
via2(X_TB, R6 + 0.15)
stack(X_VDDN, R6 + 0.15)
# s8 into the restorer, VSS bar under the inverters
stack(X_S8, R6 + 0.15)
YVSS = R6 - 0.4
hline(M1, X_VSS - 0.2, 12.6, YVSS, 0.34)
stack(X_VSS, YVSS)
for d in (i1n, i2n):
    vline(M1, d["s"][1], YVSS, R6 + 0.1, 0.16)
for x in (10.0, 11.6):
    tap = ly.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x, YVSS - 0.39)))
xfn = (mfn["g"][0][0] + mfn["g"][0][1]) / 2
box(POLY, mfn["g"][0][0], mfn["g"][0][3], mfn["g"][0][1], R6 + 0.45)
polycon(xfn, R6 + 0.6)

# row 7: load mirror, gain stage, fired clamp and the logic PMOS
m3 = mos("pmos", "0.75u", "0.75u", 1, 0.0, R7)
m4 = mos("pmos", "0.75u", "0.75u", 1, 1.13, R7)
m5 = mos("pmos", "0.8u", "0.13u", 1, 3.12, R7)
mfp = mos("pmos", "0.15u", "0.13u", 1, 4.23, R7)
m7 = mos("pmos", "0.15u", "0.13u", 1, 5.40, R7)
i1p = mos("pmos", "0.3u", "0.13u", 1, 6.60, R7)
i2p = mos("pmos", "0.3u", "0.13u", 1, 7.80, R7)
# mirror gates on TA, diode on M3
box(POLY, m3["g"][0][0], R7 - 0.45, m4["g"][-1][1], R7 - 0.15)
polycon(0.65, R7 - 0.3)
vline(M1, m3["s"][0], R7 - 0.38, R7 + 0.1, 0.16)
hline(M1, m3["s"][0] - 0.08, X_TA + 0.2, R7 - 0.3, 0.16)
stack(X_TA, R7 - 0.3, wide=True)
# TB: M4 drain, fired clamp, gain-stage gate
via1(m4["s"][1], R7 + 0.15)
via1(mfp["s"][0], R7 + 0.15)
hline(M2, m4["s"][1], mfp["s"][0], R7 + 0.15, 0.2)
via2(X_TB, R7 + 0.15)
box(POLY, X_TB - 0.15, R7 - 0.45, m5["g"][0][1], R7 - 0.15)
box(POLY, m5["g"][0][0], R7 - 0.15, m5["g"][0][1], m5["g"][0][2])
polycon(X_TB, R7 - 0.3)
via1(X_TB, R7 - 0.3, wide=True)
vline(M2, X_TB, R7 - 0.3, R7 + 0.15, 0.2)
# Y: a short bar joins the pull-down, the gain-stage drain and the clamp and restorer gates
YY = R6 + 0.95
hline(M1, m6["s"][1] - 0.08, 5.95, YY, 0.16)
vline(M1, m6["s"][1], R6 + 0.2, YY, 0.16)
vline(M1, m5["s"][1], YY, R7 + 0.1, 0.16)
xfp = (mfp["g"][0][0] + mfp["g"][0][1]) / 2
box(POLY, xfp - 0.065, R7 - 0.45, xfp + 0.065, mfp["g"][0][2])
polycon(xfp, R7 - 0.3)
vline(M1, xfp, YY, R7 - 0.3, 0.16)
vline(M1, xfn, R6 + 0.6, YY, 0.16)
# tail into the fired clamp
stack(X_TAIL, R7 + 0.15)
# restorer and inverter gates: one poly line from each NMOS to its PMOS
for n, p in ((m8, m7), (i1n, i1p), (i2n, i2p)):
    x = (n["g"][0][0] + n["g"][0][1]) / 2
    vline(POLY, x, n["g"][0][3] - 0.05, p["g"][0][2] + 0.05, 0.13)
polycon((m8["g"][0][0] + m8["g"][0][1]) / 2, YY)
# W: restorer drains on Metal2, into the first inverter's gate
via1(m7["s"][1], R7 + 0.15)
via1(m8["s"][1], R6 + 0.15)
vline(M2, m7["s"][1], R6 + 0.05, R7 + 0.25, 0.2)
xw = (i1n["g"][0][0] + i1n["g"][0][1]) / 2
via1(m7["s"][1], R6 + 1.35, wide=True)
hline(M1, m7["s"][1], xw, R6 + 1.35, 0.16)
polycon(xw, R6 + 1.35)
# Z: first inverter's drains, into the second inverter's gate
xz = (i1p["s"][0] + i1n["s"][0]) / 2
via1(i1p["s"][0], R7 + 0.15)
via1(i1n["s"][0], R6 + 0.15)
vline(M2, xz, R6 + 0.05, R7 + 0.25, 0.2)
xo = (i2n["g"][0][0] + i2n["g"][0][1]) / 2
via1(xz, R6 + 0.9)
hline(M1, xz, xo, R6 + 0.9, 0.16)
polycon(xo, R6 + 0.9)
# OUT: second inverter's drains
xout = (i2p["s"][0] + i2n["s"][0]) / 2
via1(i2p["s"][0], R7 + 0.15)
via1(i2n["s"][0], R6 + 0.15)
vline(M2, xout, R6 + 0.05, R7 + 0.25, 0.2)

# row 8: turnaround of the stack current into the tail diode
mb2 = mos("pmos", "0.5u", "2u", 1, 0.0, R8)
mb1 = mos("pmos", "0.5u", "2u", 1, 2.38, R8)
yb = gate_top(mb2, (mb2["g"][0][0] + mb2["g"][0][1]) / 2)
gate_top(mb1, (mb1["g"][0][0] + mb1["g"][0][1]) / 2)
hline(M1, (mb2["g"][0][0] + mb2["g"][0][1]) / 2, mb1["s"][1] + 0.08, yb, 0.16)
vline(M1, mb1["s"][1], R8 + 0.4, yb, 0.16)
via1(mb1["s"][1], R8 + 0.25)
hline(M2, mb1["s"][1], X_FEED + 0.15, R8 + 0.25, 0.2)
via2(X_FEED, R8 + 0.25)
via1(mb2["s"][0], R8 + 0.25)
hline(M2, mb2["s"][0] - 0.145, X_TAILBIAS + 0.35, R8 + 0.25, 0.2)
via2(X_TAILBIAS, R8 + 0.25)

# VDD bar between the PMOS rows, with the well tie
YVDD = R7 + 1.3
hline(M1, -0.1, 11.4, YVDD, 0.24)
for x in (m3["s"][1], m5["s"][0], m7["s"][0], i1p["s"][1], i2p["s"][1]):
    vline(M1, x, R7 + 0.1, YVDD, 0.16)
vline(M1, mb2["s"][1], YVDD, R8 + 0.4, 0.16)
stack(X_VDDN, YVDD)
ntap = ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "0.78u"})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(10.0, YVDD - 0.39)))
box(NWELL, -0.6, R7 - 0.9, 11.6, R8 + 0.9)
box(PSD, -0.3, R7 - 0.5, 8.8, R8 + 0.8)

# Metal3 trunks
vline(M3, X_TAILBIAS, R1 + 1.15, R8 + 0.4, 0.2)
vline(M3, X_TA, R5 - 0.2, R7 - 0.15, 0.2)
vline(M3, X_VBND6, R4 + 1.15, yg6 + 0.15, 0.2)
vline(M3, X_VSS6, R4 + 0.05, R6 + 0.05, 0.2)
vline(M3, X_TB, R5 + 0.8, R7 + 0.3, 0.2)
vline(M3, X_VDDN, R6, YVDD + 0.15, 0.2)
vline(M3, X_TAIL, R1 + 0.65, R7 + 0.3, 0.2)
vline(M3, X_S8, R4 + 0.65, R6 + 0.3, 0.2)
vline(M3, X_VSS, R1 + 0.05, YVSS + 0.15, 0.2)
vline(M3, X_FEED, R1 + 0.35, R8 + 0.4, 0.2)
vline(M3, X_VBND, R1 + 1.15, R4 + 1.45, 0.2)

# ports
label(M2, 3.6, YINN, "INN")
label(M2, 6.0, YINP, "INP")
label(M2, xout, R6 + 0.6, "OUT")
label(M1, 11.0, YVDD, "VDD")
label(M2, 4.0, R1 + 0.2, "VSS")
label(M2, 12.0, yc, "VBND")
label(M2, 8.0, R5 - 0.05, "TA")
label(M2, 7.0, R5 + 0.95, "TB")

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/disc.gds")
bb = top.dbbox()
print(f"disc: {bb.width():.2f} um x {bb.height():.2f} um = {bb.width() * bb.height():.1f} um2")
