import gdstk

from rules.layers import layer
from rules.table import rule

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0:g}, {self.y0:g}, {self.x1:g}, {self.y1:g})"


class Canvas:
    """A gdstk cell drawn in micrometres on the kit's layers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, name, box, purpose="drawing"):
        number, datatype = layer(name, purpose)
        self.cell.add(gdstk.rectangle((snap(box.x0), snap(box.y0)), (snap(box.x1), snap(box.y1)),
                                      layer=number, datatype=datatype))
        return box

    def label(self, name, text, x, y):
        number, datatype = layer(name, "text")
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def pin(self, name, text, box, label_x=None):
        self.rect(name, box)
        self.rect(name, box, "pin")
        self.label(name, text, box.cx if label_x is None else label_x, box.cy)

    # CONTACTS AND VIAS

    def contacts(self, box, size=None, space=None):
        """Fill box with a centred array of Cont; box is the area the cuts may take."""
        return self.cuts("Cont", box, size or rule("Cnt_a"), space or rule("Cnt_b"))

    def cuts(self, name, box, size, space):
        pitch = size + space
        columns = max(1, int((box.x1 - box.x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((box.y1 - box.y0 - size) / pitch + 1e-6) + 1)
        x0 = snap(box.cx - ((columns - 1) * pitch + size) / 2)
        y0 = snap(box.cy - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.rect(name, Box(x, y, x + size, y + size))
        return columns * rows

    def via(self, level, x, y):
        """The cut of one via of level 1 (Metal1-Metal2) or 2, centred on (x, y); the caller draws its pads."""
        size = rule("V1_a") if level == 1 else rule("Vn_a")
        self.rect(f"Via{level}", Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
