# Drawing helpers shared by the block layouts: one top cell on the kit's
# layers, boxes and wires, via stacks, poly contacts, labelled pins, the kit's
# PCells placed by their active corner, and MIM top-plate towers.
import os

import pya

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2), "m5pin": (67, 2),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]


class Block:
    """One block's layout: its top cell and the drawing calls on it."""

    def __init__(self, name):
        self.name = name
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.layer = {key: self.ly.layer(*numbers) for key, numbers in LAYERS.items()}

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, metal, x1, x2, y, width=0.3):
        self.box(metal, x1, y - width / 2, x2, y + width / 2)

    def vline(self, metal, x, y1, y2, width=0.3):
        self.box(metal, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, lower, upper):
        """Vias from metal `lower` up to metal `upper` at (x, y), with landing pads."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last):
            self.box(CUTS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for index in range(first, last + 1):
            half = 0.19 if first < index < last else 0.15
            self.box(METALS[index], x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y, m1_half=(0.15, 0.15)):
        """Contact centred at (x, y) on a 0.3 um poly pad with its first-metal cover."""
        self.box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("m1", x - m1_half[0], y - m1_half[1], x + m1_half[0], y + m1_half[1])

    def pin(self, name, metal, x1, y1, x2, y2, draw_metal=True):
        """A labelled pin; with draw_metal, the metal under it too."""
        if draw_metal:
            self.box(metal, x1, y1, x2, y2)
        self.box(metal + "pin", x1, y1, x2, y2)
        self.top.shapes(self.layer[metal + "pin"]).insert(
            pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def pcell(self, name, **params):
        cell = self.ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return cell

    def shapes_of(self, cell, name, trans):
        """Merged boxes of one layer of a placed cell, in block coordinates."""
        region = pya.Region(cell.begin_shapes_rec(self.layer[name]))
        region.merge()
        return [polygon.bbox().to_dtype(self.ly.dbu).transformed(trans) for polygon in region.each()]

    def names(self):
        """The layout, top cell, layer map and drawing calls, for a script's own names."""
        return (self.ly, self.top, self.layer, self.box, self.hline, self.vline, self.via,
                self.poly_contact, self.pin, self.pcell, self.shapes_of, self.placed, self.tower)

    def placed(self, cell, x, y, rotated=False):
        return Placed(self, cell, x, y, rotated)

    def tower(self, x, y, tab_to_x, tab_to_y):
        """MIM top plate down to Metal4: TopMetal1 tab, TopVia1, a Metal5 island, Via4."""
        if tab_to_y == y:
            self.box("tm1", min(x - 0.63, tab_to_x), y - 0.82, max(x + 0.63, tab_to_x), y + 0.82)
        else:
            self.box("tm1", x - 0.82, min(y - 0.63, tab_to_y), x + 0.82, max(y + 0.63, tab_to_y))
        self.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        self.box("via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("m4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def write(self):
        """build/gds/NAME.gds, and the block's size."""
        os.makedirs("build/gds", exist_ok=True)
        self.ly.write(f"build/gds/{self.name}.gds")
        size = self.top.dbbox()
        print(f"{self.name}: {size.width():.2f} um x {size.height():.2f} um = "
              f"{size.width() * size.height():.1f} um2")


class Placed:
    """A placed PCell: its source/drain stripes and gate fingers in order along the row."""

    def __init__(self, block, cell, x, y, rotated=False):
        # put the active's lower-left corner at (x, y)
        active = pya.Region(cell.begin_shapes_rec(block.layer["activ"])).bbox().to_dtype(block.ly.dbu)
        rotation = pya.DTrans(pya.DTrans.R90) if rotated else pya.DTrans()
        active = active.transformed(rotation)
        self.trans = pya.DTrans(pya.DVector(x - active.left, y - active.bottom)) * rotation
        block.top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        key = (lambda b: b.center().y) if rotated else (lambda b: b.center().x)
        self.stripes = sorted(block.shapes_of(cell, "m1", self.trans), key=key)
        self.gates = sorted(block.shapes_of(cell, "poly", self.trans), key=key)
        self.active = active.transformed(pya.DTrans(pya.DVector(x - active.left, y - active.bottom)))
