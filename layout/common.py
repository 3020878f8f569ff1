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
