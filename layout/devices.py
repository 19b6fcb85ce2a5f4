import os
import subprocess
from pathlib import Path

import gdstk

from layout.draw import Box, snap
from rules.layers import layer
from rules.table import rule

ROOT = Path(__file__).resolve().parent.parent
PCELL_GDS = ROOT / "build" / "pcell" / "npn13G2.gds"
SD_STRIP = 0.22   # Metal1 on a source or drain, wide enough for a Via1 with its enclosure


# NPN13G2 FROM THE KIT PCELL

def make_npn_pcells(counts=(1, 2, 8)):
    """Instance npn13G2 through the kit's PCell in klayout -zz and write it to build/pcell."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit.is_dir():
        raise RuntimeError(f"the kit's KLayout folder {kit} is missing")
    PCELL_GDS.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit))
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "npn_pcell.py"),
               "-rd", f"out={PCELL_GDS}", "-rd", "nx=" + ",".join(map(str, counts))]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not PCELL_GDS.exists():
        raise RuntimeError(f"klayout could not make the npn13G2 PCell: {result.stderr.strip()[-400:]}")
    return PCELL_GDS


class Npn:
    """The PCell's own geometry, read from the GDS it wrote: pins and substrate ring."""

    def __init__(self, count=1):
        if not PCELL_GDS.exists():
            make_npn_pcells()
        library = gdstk.read_gds(str(PCELL_GDS))
        cells = {cell.name: cell for cell in library.cells}
        name = f"npn13G2_nx{count}"
        if name not in cells:
            raise RuntimeError(f"{PCELL_GDS} holds no {name}")
        self.cell = cells[name]
        self.cell.name = f"PLS_npn13G2_nx{count}"
        metal1_pins = self.boxes(*layer("Metal1", "pin"))
        metal2_pins = self.boxes(*layer("Metal2", "pin"))
        if len(metal1_pins) != 2 or len(metal2_pins) != 1:
            raise RuntimeError("the npn13G2 PCell pins are not one collector, one base and one emitter")
        base, collector = sorted(metal1_pins, key=lambda box: box.cy)
        emitter = self.boxes(*layer("Metal2"))
        if len(emitter) != 1:
            raise RuntimeError("the npn13G2 PCell has more than one Metal2 shape")
        self.collector, self.base, self.emitter = collector, base, emitter[0]
        activ = self.boxes(*layer("Activ"))
        self.ring = max(activ, key=lambda box: (box.x1 - box.x0) * (box.y1 - box.y0))
        self.outline = Box(*[value for point in self.cell.bounding_box() for value in point])
        ring_polygon = max(self.cell.get_polygons(layer=layer("Activ")[0], datatype=layer("Activ")[1]), key=lambda polygon: polygon.area())
        levels = sorted({round(y, 3) for _, y in ring_polygon.points})
        self.ring_bar = round(levels[1] - levels[0], 3)   # the ring is one polygon with its hole cut in

    def boxes(self, number, datatype):
        found = []
        for polygon in self.cell.get_polygons(layer=number, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Box(snap(x0), snap(y0), snap(x1), snap(y1)))
        return found


class PlacedNpn:
    def __init__(self, device, x, y):
        self.x, self.y = x, y
        self.collector = device.collector.moved(x, y)
        self.base = device.base.moved(x, y)
        self.emitter = device.emitter.moved(x, y)
        self.ring = device.ring.moved(x, y)
        self.outline = device.outline.moved(x, y)


def place_npn(canvas, device, x, y):
    canvas.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
    return PlacedNpn(device, x, y)


# MOSFET

class Placed:
    """Terminal boxes of a drawn device."""


def nmos(canvas, x, y, finger, length, fingers):
    """sg13_lv_nmos with vertical fingers from (x, y), the lower left corner of Activ, and its gate bar above.

    Sources are the even strips, counted from the left, so an even finger count puts sources at both ends.
    """
    return mosfet(canvas, x, y, finger, length, fingers, bar_below=False)


def pmos(canvas, x, y, finger, length, fingers):
    """sg13_lv_pmos as nmos(), with its gate bar below Activ and pSD over it; the caller draws the NWell."""
    mos = mosfet(canvas, x, y, finger, length, fingers, bar_below=True)
    canvas.rect("pSD", mos.activ.grown(rule("pSD_c"), 0.3))
    return mos


def mosfet(canvas, x, y, finger, length, fingers, bar_below):
    contact = rule("Cnt_a")
    enclosure, to_gate = rule("Cnt_c"), rule("Cnt_f")
    end = enclosure + contact + to_gate
    between = to_gate + contact + to_gate
    width = 2 * end + fingers * length + (fingers - 1) * between
    top = y + finger
    canvas.rect("Activ", Box(x, y, x + width, top))

    mos = Placed()
    mos.activ = Box(x, y, x + width, top)
    mos.strips, mos.gates = [], []
    strip_x = [x + enclosure + contact / 2]
    for index in range(fingers):
        gate_x0 = x + end + index * (length + between)
        mos.gates.append(Box(gate_x0, y - rule("Gat_c"), gate_x0 + length, top + rule("Gat_c")))
        strip_x.append(gate_x0 + length + to_gate + contact / 2)
    strip_x[-1] = x + width - enclosure - contact / 2
    for gate in mos.gates:
        canvas.rect("GatPoly", gate)

    for centre in strip_x:
        cuts = Box(centre - contact / 2, y + enclosure, centre + contact / 2, top - enclosure)
        canvas.contacts(cuts)
        strip = Box(centre - SD_STRIP / 2, y + enclosure - 0.05, centre + SD_STRIP / 2, top - enclosure + 0.05)
        canvas.rect("Metal1", strip)
        mos.strips.append(strip)
    mos.sources, mos.drains = mos.strips[0::2], mos.strips[1::2]

    bar_height = contact + 2 * rule("Cnt_d")
    bar_y0 = y - rule("Gat_c") - bar_height if bar_below else top + rule("Gat_c")
    bar = Box(mos.gates[0].x0, bar_y0, mos.gates[-1].x1, bar_y0 + bar_height)
    canvas.rect("GatPoly", bar)
    mos.gate_bar = bar
    mos.width = width
    return mos


# RESISTORS

def poly_resistor(canvas, kind, x, y, width, length, horizontal=False):
    """rppd or rsil with its body from (x, y); heads carry one row of Cont beyond the body."""
    contact = rule("Cnt_a")
    to_block = rule("Rppd_c") if kind == "rppd" else rule("Rsil_b")
    head = to_block + contact + rule("Cnt_d")

    def oriented(u0, v0, u1, v1):
        return Box(x + v0, y + u0, x + v1, y + u1) if not horizontal else Box(x + u0, y + v0, x + u1, y + v1)

    body = oriented(0, 0, length, width)
    poly = oriented(-head, 0, length + head, width)
    canvas.rect("GatPoly", poly)
    ends = []
    for cut_u0 in (-head + rule("Cnt_d"), length + to_block):
        cuts = oriented(cut_u0, rule("Cnt_d"), cut_u0 + contact, width - rule("Cnt_d"))
        canvas.cuts("Cont", cuts, contact, rule("Cnt_b"))
        pad = oriented(cut_u0 - 0.05, 0, cut_u0 + contact + 0.05, width)
        canvas.rect("Metal1", pad)
        ends.append(pad)
    if kind == "rppd":
        enclosure = rule("pSD_c")
        canvas.rect("pSD", poly.grown(enclosure))
        canvas.rect("EXTBlock", poly.grown(enclosure))
        canvas.rect("SalBlock", oriented(0, -rule("Sal_c"), length, width + rule("Sal_c")))
        canvas.rect("PolyRes", body)
    else:
        canvas.rect("EXTBlock", poly.grown(rule("pSD_c")))
        canvas.rect("PolyRes", body)
        canvas.rect("RES", body)
    resistor = Placed()
    resistor.ends, resistor.body, resistor.poly = ends, body, poly
    return resistor


# TAPS

def ptap(canvas, box):
    canvas.rect("Activ", box)
    canvas.rect("pSD", box.grown(rule("pSD_c")))
    inner = box.grown(-rule("Cnt_c"))
    canvas.contacts(inner)
    return canvas.rect("Metal1", box)


def ntap(canvas, box):
    canvas.rect("Activ", box)
    canvas.rect("NWell", box.grown(rule("NW_e")))
    inner = box.grown(-rule("Cnt_c"))
    canvas.contacts(inner)
    return canvas.rect("Metal1", box)
