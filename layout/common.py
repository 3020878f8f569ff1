import math
import os

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# cut size and spacing, and the layers each cut joins
CUTS = {
    "Cont": (0.16, 0.18, None, "Metal1"),
    "Via1": (0.19, 0.22, "Metal1", "Metal2"),
    "Via2": (0.19, 0.22, "Metal2", "Metal3"),
    "Via3": (0.19, 0.22, "Metal3", "Metal4"),
    "Via4": (0.19, 0.22, "Metal4", "Metal5"),
    "TopVia1": (0.42, 0.42, "Metal5", "TopMetal1"),
}

GRID = 0.005
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def snap(value):
    return round(value / GRID) * GRID


def spaced(widths, x=0.0, gap=0.42):
    """Left edges of devices set side by side with a gap between them."""
    lefts = []
    for width in widths:
        lefts.append(x)
        x += width + gap
    return lefts


class Mos:
    """A kit MOSFET with the positions of its strips and gates."""

    def __init__(self, block, kind, x, y, w, l, ng=1):
        block.place(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.block = block
        self.x, self.y = x, y
        self.ng = ng
        self.length = l
        self.pitch = l + 0.38
        self.top = y + w / ng
        self.right = x + 0.3 + ng * self.pitch

    def strip(self, index):
        left = self.x + 0.07 + index * self.pitch
        return left, left + 0.16

    def centre(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.length

    def middle(self, index):
        return self.x + 0.34 + index * self.pitch + self.length / 2

    def extend(self, index, y):
        left, right = self.strip(index)
        edge = self.top if y > self.top else self.y
        self.block.rect("Metal1", left, edge, right, y)

    def tap(self, index, y1, y2):
        self.block.via_column(self.centre(index), y1, y2)

    def short(self, y1, y2):
        """Metal1 across every strip and gate, as on a dummy."""
        self.block.rect("Metal1", self.strip(0)[0], y1, self.strip(self.ng)[1], y2)

    def gate_bar(self, side):
        """Poly bar with contacts and metal1 over the gate ends on one side, returning the metal1 box."""
        x1, x2 = self.gate(0)[0], self.gate(self.ng - 1)[1]
        middle = (x1 + x2) / 2
        x1, x2 = min(x1, middle - 0.15), max(x2, middle + 0.15)
        if side == "top":
            poly, metal = (self.top + 0.07, self.top + 0.5), (self.top + 0.18, self.top + 0.42)
        else:
            poly, metal = (self.y - 0.5, self.y - 0.07), (self.y - 0.42, self.y - 0.18)
        self.block.rect("GatPoly", x1, poly[0], x2, poly[1])
        self.block.cuts("Cont", x1 + 0.02, metal[0], x2 - 0.02, metal[1], enclosure=(0.05, 0.02))
        return x1 + 0.02, metal[0], x2 - 0.02, metal[1]

    def gate_contacts(self):
        """Poly bar above short gates with one contact a finger, returning the metal1 box."""
        first, last = self.middle(0), self.middle(self.ng - 1)
        self.block.rect("GatPoly", first - 0.15, self.top + 0.16, last + 0.15, self.top + 0.51)
        for index in range(self.ng):
            self.block.contact(self.middle(index), self.top + 0.36)
        return self.block.rect("Metal1", first - 0.13, self.top + 0.23, last + 0.13, self.top + 0.49)

    def gate_head(self, index, y1, y2, cut):
        """Poly head on one gate from y1 to y2 with a contact centred at height cut."""
        x = self.middle(index)
        self.block.rect("GatPoly", x - 0.15, y1, x + 0.15, y2)
        self.block.contact(x, cut)

    def gate_pad(self, side, x):
        """Poly leg from the single gate out to a contact centred at x, clear of the strips."""
        left, right = self.gate(0)
        if side == "top":
            poly, metal = (self.top + 0.07, self.top + 0.45), (self.top + 0.15, self.top + 0.45)
        else:
            poly, metal = (self.y - 0.45, self.y - 0.07), (self.y - 0.45, self.y - 0.15)
        self.block.rect("GatPoly", min(left, x - 0.15), poly[0], max(right, x + 0.15), poly[1])
        self.block.cuts("Cont", x - 0.13, metal[0], x + 0.13, metal[1], enclosure=(0.05, 0.02))
        return x - 0.13, metal[0], x + 0.13, metal[1]


class Block:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def place(self, device, x, y, **params):
        cell = self.layout.create_cell(device, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {device} in SG13_dev")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

    def mos(self, kind, x, y, w, l, ng=1):
        return Mos(self, kind, x, y, w, l, ng)

    def tie(self, kind, x, y, width, length):
        """Row of substrate (ptap1) or well (ntap1) ties."""
        self.place(kind, x, y, w=f"{width:.3f}u", l=f"{length:g}u")

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def cuts(self, cut, x1, y1, x2, y2, enclosure=(0.05, 0.05)):
        """Fill the box with cuts and cover it with the layers they join."""
        size, space, lower, upper = CUTS[cut]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = math.floor((x2 - x1 - 2 * enclosure[0] + space) / (size + space) + 1e-6)
        rows = math.floor((y2 - y1 - 2 * enclosure[1] + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"{cut} does not fit in ({x1}, {y1}; {x2}, {y2})")
        pitch = size + space
        left = snap((x1 + x2 - columns * pitch + space) / 2)
        bottom = snap((y1 + y2 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(cut, x, y, x + size, y + size)
        for metal in (lower, upper):
            if metal:
                self.rect(metal, x1, y1, x2, y2)
        return columns * rows

    def stack(self, cuts, x1, y1, x2, y2, enclosure=(0.05, 0.05), across=None):
        """Cuts of several layers on one box, at most `across` side by side, as larger arrays need a wider space."""
        if across:
            size, space = CUTS[cuts[0]][:2]
            half = (across * (size + space) - space) / 2 + enclosure[0]
            middle = (x1 + x2) / 2
            x1, x2 = max(x1, middle - half), min(x2, middle + half)
        for cut in cuts:
            self.cuts(cut, x1, y1, x2, y2, enclosure)

    def via_column(self, x, y1, y2, cut="Via1"):
        """One cut wide column centred on x, as on a widened strip."""
        self.cuts(cut, x - 0.13, y1, x + 0.13, y2, enclosure=(0.035, 0.05))

    def contact(self, x, y):
        self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def label(self, metal, text, x1, y1, x2, y2):
        """Pin shape and text on a metal, as Magic and the kit's decks read them."""
        pin = self.rect(metal, x1, y1, x2, y2)
        self.top.shapes(self.layer(metal, 2)).insert(pin)
        self.top.shapes(self.layer(metal, 25)).insert(pya.DText(text, pya.DTrans(pin.center().x, pin.center().y)))

    def write(self):
        path = os.path.join(ROOT, "build", "gds", f"{self.name}.gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        print(f"{self.name}: wrote {path}")
        return path
