# =============================================================================
# draw.py  shapes, vias, PCells and labels shared by the cell scripts
# =============================================================================
import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN = 2


def snap(value):
    return round(value / 0.005) * 0.005


def new_layout(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def write(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


class Sheet:
    """Drawing calls on one cell; each takes cell= to draw in another."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.buses = []

    def bus(self, net, y, x, width=0.4):
        """Metal2 bus of net at y, stretched to reach x; a script draws
        self.buses, entries [net, y, x1, x2, width], once all are stretched."""
        for entry in self.buses:
            if entry[0] == net and abs(entry[1] - y) < 1e-6:
                entry[2], entry[3], entry[4] = min(entry[2], x), max(entry[3], x), max(entry[4], width)
                return entry
        self.buses.append([net, y, x, x, width])
        return self.buses[-1]

    def centres(self, device, layer, x):
        """x of the centres of a device's shapes on layer, placed at x."""
        shapes = device.shapes(self.layout.layer(*LAYERS[layer])).each()
        return sorted(x + shape.dbox.center().x for shape in shapes)

    def rect(self, layer, x1, y1, x2, y2, cell=None, datatype=None):
        number, kind = LAYERS[layer]
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        (cell or self.cell).shapes(self.layout.layer(number, kind if datatype is None else datatype)).insert(box)

    def wire(self, layer, x1, y1, x2, y2, width=0.3, cell=None):
        self.rect(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
                  max(x1, x2) + width / 2, max(y1, y2) + width / 2, cell)

    def via(self, x, y, low, high, cuts=1, cell=None):
        """A stack from metal low to metal high (1 is Metal1), cuts in a row."""
        x, y, spread = snap(x), snap(y), 0.41 * (cuts - 1) / 2
        for level in range(low, high):
            size = 0.42 if level == 5 else 0.19
            for step in range(cuts):
                left = x - spread + 0.41 * step - size / 2
                self.rect(CUTS[level - 1], left, y - size / 2, left + size, y + size / 2, cell)
        for level in range(low, high + 1):
            pad = 1.64 if level == 6 else 0.62 if level == 5 else 0.4
            self.rect(METALS[level - 1], x - spread - pad / 2, y - pad / 2, x + spread + pad / 2, y + pad / 2, cell)

    def pcell(self, name, x, y, cell=None, rotation=0, **params):
        """A kit PCell (SG13_dev) placed by its origin; parameters as strings."""
        device = self.layout.create_cell(name, "SG13_dev", params)
        where = pya.DTrans(rotation, False, snap(x), snap(y))
        (cell or self.cell).insert(pya.DCellInstArray(device.cell_index(), where))
        return device

    def label(self, name, x, y, layer="Metal2", cell=None):
        """A port: a small pin box and its text on the metal under (x, y)."""
        x, y = snap(x), snap(y)
        pin = self.layout.layer(LAYERS[layer][0], PIN)
        (cell or self.cell).shapes(pin).insert(pya.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        (cell or self.cell).shapes(pin).insert(pya.DText(name, x, y))

    def ring(self, tie, x1, y1, x2, y2, width=1.0, cell=None):
        """A tap ring (ptap1 or ntap1) inside the box, sides drawn apart at the corners."""
        for left, bottom, w, l in ((x1, y1, x2 - x1, width), (x1, y2 - width, x2 - x1, width),
                                   (x1, y1 + width, width, y2 - y1 - 2 * width),
                                   (x2 - width, y1 + width, width, y2 - y1 - 2 * width)):
            self.pcell(tie, left, bottom, cell, w=f"{snap(w):g}u", l=f"{snap(l):g}u")
