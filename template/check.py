import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

from rules.layers import layer
from rules.table import RuleError, rule
from template.template import TEMPLATE

ROOT = Path(__file__).resolve().parent.parent
PAIRS = (("D", "DN"), ("CK", "CKN"), ("Q", "QN"), ("A", "AN"), ("Y", "YN"), ("R", "RN"))
HBT_LAYERS = (("TRANS", "drawing"), ("nSD", "block"), ("EmWind", "drawing"))
CLEAR_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3")
TEXT_LAYERS = ("Metal1", "Metal2", "Metal3")
EDGES = ("left", "right", "bottom", "top")


class TemplateError(Exception):
    pass


class MissingLayer(TemplateError):
    pass


# UNITS

def to_dbu(layout, value):
    steps = value / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise TemplateError(f"{value} um is not a whole number of database units ({layout.dbu} um)")
    return round(steps)


def um(layout, value):
    text = f"{value * layout.dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# SHAPES AND LABELS

def layer_index(layout, name, purpose):
    try:
        number, datatype = layer(name, purpose)
    except RuleError as error:
        raise TemplateError(str(error)) from error
    return layout.find_layer(number, datatype), f"{name}.{purpose} ({number}/{datatype})"


def shapes(layout, cell, name, purpose="drawing", required=False):
    index, title = layer_index(layout, name, purpose)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if required and region.is_empty():
        raise MissingLayer(f"layer {title} is missing")
    return region.merged()


def labels(layout, cell, name, required=False):
    index, title = layer_index(layout, name, "text")
    found = [] if index is None else list(db.Texts(cell.begin_shapes_rec(index)).each())
    if required and not found:
        raise MissingLayer(f"layer {title} is missing")
    return [(text.string, db.Point(text.x, text.y)) for text in found]


def full_band(region, y, x0, x1):
    """The y range around y over which region covers x0 to x1 without a gap, or None."""
    edges = list(region.edges().each())
    levels = sorted({edge.p1.y for edge in edges} | {edge.p2.y for edge in edges})

    def covered(low, high):
        return (db.Region(db.Box(x0, low, x1, high)) - region).is_empty()

    high = y
    for level in (level for level in levels if level > y):
        if not covered(high, level):
            break
        high = level
    low = y
    for level in (level for level in reversed(levels) if level < y):
        if not covered(level, low):
            break
        low = level
    return None if low == high else (low, high)


def pieces(region):
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom, box.right, box.top))


# BOUNDARY

def check_boundary(layout, cell):
    """The cell frame from prBoundary, or None when there is no single box to measure against."""
    boundary = shapes(layout, cell, "prBoundary", "boundary", required=True)
    polygons = list(boundary.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        return None, [f"boundary: prBoundary is {len(polygons)} polygon(s), not one box"]

    box = polygons[0].bbox()
    misses = []
    if box.left != 0 or box.bottom != 0:
        misses.append(f"boundary: prBoundary starts at ({um(layout, box.left)}, {um(layout, box.bottom)}), not at the origin")
    height = to_dbu(layout, TEMPLATE.height_um)
    if box.height() != height:
        misses.append(f"boundary: height is {um(layout, box.height())} um, the template's is {TEMPLATE.height_um} um")
    site = to_dbu(layout, TEMPLATE.site_um)
    if box.width() <= 0 or box.width() % site:
        misses.append(f"boundary: width {um(layout, box.width())} um is not a whole multiple of the {TEMPLATE.site_um} um site")
    return db.Box(0, 0, box.width(), box.height()), misses


# RAILS AND TRACKS

def check_line(layout, metal, pins, texts, net, y, width, frame, item, kind, centre, labelled=True):
    misses = []
    band = full_band(metal, y, frame.left, frame.right)
    if band is None:
        gaps = pieces(db.Region(db.Box(frame.left, y - 1, frame.right, y + 1)) - metal)
        where = ", ".join(f"x {um(layout, gap.left)} to {um(layout, gap.right)}" for gap in gaps[:3])
        return [f"{item}: {net} {kind}: no {metal_name(item)} spans the full width at y = {um(layout, y)} um (uncovered {where})"]

    low, high = band
    if high - low != width:
        misses.append(f"{item}: {net} {kind} is {um(layout, high - low)} um wide, the template's is {um(layout, width)} um")
    if low + high != 2 * y:
        misses.append(f"{item}: {net} {kind} is centred on y = {um(layout, (low + high) / 2)} um, {centre} is y = {um(layout, y)} um")
    if labelled:
        misses += check_label(layout, pins, texts, net, db.Box(frame.left, low, frame.right, high), item, kind)
    return misses


def metal_name(item):
    return "Metal1" if item == "rails" else "Metal3"


def check_label(layout, pins, texts, net, band, item, kind):
    points = [point for string, point in texts if string == net]
    if not points:
        return [f"{item}: {net} {kind} has no {net} label on {metal_name(item)}"]

    misses = []
    for point in points:
        where = f"({um(layout, point.x)}, {um(layout, point.y)})"
        carriers = [polygon for polygon in pins.each() if polygon.inside(point)]
        if not band.contains(point):
            misses.append(f"{item}: {net} label at {where} is off the {kind}")
        elif not carriers:
            misses.append(f"{item}: {net} label at {where} is on no {metal_name(item)} pin shape")
        elif not (db.Region(carriers[0]) - db.Region(band)).is_empty():
            misses.append(f"{item}: {net} pin shape under the label at {where} runs off the {kind}")
    return misses


def check_rails(layout, cell, frame):
    metal = shapes(layout, cell, "Metal1", required=True)
    pins = shapes(layout, cell, "Metal1", "pin", required=True)
    texts = labels(layout, cell, "Metal1", required=True)
    width = to_dbu(layout, TEMPLATE.rail_width_um)
    misses = []
    for net, y, centre in (("VEE", frame.bottom, "the bottom edge"), ("VCC", frame.top, "the top edge")):
        misses += check_line(layout, metal, pins, texts, net, y, width, frame, "rails", "rail", centre)
    return misses


def check_tracks(layout, cell, frame, ports):
    metal = shapes(layout, cell, "Metal3", required=True)
    pins = shapes(layout, cell, "Metal3", "pin", required=True)
    texts = labels(layout, cell, "Metal3", required=True)
    width = to_dbu(layout, TEMPLATE.track_width_um)
    uses_vdd = "VDD" in ports
    centre = "the template's centre"
    misses = check_line(layout, metal, pins, texts, "VBIAS", to_dbu(layout, TEMPLATE.vbias_y_um), width, frame, "tracks", "track",
                        centre)
    misses += check_line(layout, metal, pins, texts, "VDD", to_dbu(layout, TEMPLATE.vdd_y_um), width, frame, "tracks", "track",
                         centre, labelled=uses_vdd)
    if not uses_vdd:
        for name in TEXT_LAYERS:
            for string, point in labels(layout, cell, name):
                if string == "VDD":
                    misses.append(f"tracks: VDD label on {name} at ({um(layout, point.x)}, {um(layout, point.y)}) "
                                  "in a cell without a VDD port")
    return misses


def lines(layout, metal, frame, centres, width):
    """The full-width bands found around the centres, or the template's boxes where none is found."""
    found = db.Region()
    for y in centres:
        band = full_band(metal, y, frame.left, frame.right)
        low, high = band if band is not None else (y - width // 2, y + width // 2)
        found.insert(db.Box(frame.left, low, frame.right, high))
    return found


# STRAP LANDINGS

def landing_intrusions(layout, region, frame, name):
    """The deepest shape of region in the landing band along the bottom and along the top edge."""
    band = to_dbu(layout, TEMPLATE.landing_band_um)
    reach = region.bbox() + frame
    misses = []
    below = pieces(region & db.Region(db.Box(reach.left, reach.bottom - 1, reach.right, frame.bottom + band)))
    if below:
        worst = min(below, key=lambda box: box.bottom)
        misses.append(f"landing: {name} at x {um(layout, worst.left)} to {um(layout, worst.right)} reaches down to "
                      f"y = {um(layout, worst.bottom)} um, {um(layout, worst.bottom - frame.bottom)} um from the bottom edge, "
                      f"inside the {TEMPLATE.landing_band_um} um landing band")
    above = pieces(region & db.Region(db.Box(reach.left, frame.top - band, reach.right, reach.top + 1)))
    if above:
        worst = max(above, key=lambda box: box.top)
        misses.append(f"landing: {name} at x {um(layout, worst.left)} to {um(layout, worst.right)} reaches up to "
                      f"y = {um(layout, worst.top)} um, {um(layout, frame.top - worst.top)} um from the top edge, "
                      f"inside the {TEMPLATE.landing_band_um} um landing band")
    return misses


def check_landing(layout, cell, frame):
    misses = []
    for name in ("Metal2", "Metal3"):
        region = shapes(layout, cell, name) + shapes(layout, cell, name, "pin")
        if not region.is_empty():
            misses += landing_intrusions(layout, region.merged(), frame, name)
    return misses


# DIFFERENTIAL PINS

def pairs_of(ports):
    return [pair for pair in PAIRS if pair[0] in ports and pair[1] in ports]


def pin_box(layout, metal, pins, texts, net):
    """The Metal2 pin box under the net's one label, and the misses found on the way."""
    points = [point for string, point in texts if string == net]
    if len(points) != 1:
        where = ", ".join(f"({um(layout, point.x)}, {um(layout, point.y)})" for point in points)
        return None, [f"pins: {net} has {len(points)} Metal2 labels{' at ' + where if where else ''}, not one"]

    point = points[0]
    carriers = [polygon for polygon in pins.each() if polygon.inside(point)]
    if not carriers:
        return None, [f"pins: {net} label at ({um(layout, point.x)}, {um(layout, point.y)}) is on no Metal2 pin shape"]
    if not carriers[0].is_box():
        return None, [f"pins: {net} pin shape is not a rectangle"]

    box = carriers[0].bbox()
    misses = []
    width = to_dbu(layout, TEMPLATE.pin_width_um)
    if box.width() != width:
        misses.append(f"pins: {net} pin is {um(layout, box.width())} um wide, the template's is {TEMPLATE.pin_width_um} um")
    if (box.left + box.right) % (2 * to_dbu(layout, TEMPLATE.site_um)):
        misses.append(f"pins: {net} pin centre x = {um(layout, (box.left + box.right) / 2)} um is off the "
                      f"{TEMPLATE.site_um} um grid")
    if not (db.Region(box) - metal).is_empty():
        misses.append(f"pins: {net} pin shape is not all on drawn Metal2")
    return box, misses


def check_pins(layout, cell, ports):
    pairs = pairs_of(ports)
    if not pairs:
        return []

    metal = shapes(layout, cell, "Metal2", required=True)
    pins = shapes(layout, cell, "Metal2", "pin", required=True)
    texts = labels(layout, cell, "Metal2", required=True)
    pitch = to_dbu(layout, TEMPLATE.pin_pitch_um)
    misses = []
    for positive, negative in pairs:
        first, first_misses = pin_box(layout, metal, pins, texts, positive)
        second, second_misses = pin_box(layout, metal, pins, texts, negative)
        misses += first_misses + second_misses
        if first is None or second is None:
            continue
        twice = abs((second.left + second.right) - (first.left + first.right))
        if twice != 2 * pitch:
            misses.append(f"pins: {positive}/{negative} centres are {um(layout, twice / 2)} um apart, "
                          f"the template's pitch is {TEMPLATE.pin_pitch_um} um")
    return misses


# EDGES

def clearances(region, frame, edges=EDGES):
    box = region.bbox()
    found = {"left": box.left - frame.left, "right": frame.right - box.right,
             "bottom": box.bottom - frame.bottom, "top": frame.top - box.top}
    return {edge: found[edge] for edge in edges}


def inset_miss(layout, region, frame, inset, name, edges=EDGES):
    """The edge that region comes closest to, when it is nearer than inset."""
    if region.is_empty():
        return []
    found = clearances(region, frame, edges)
    edge = min(edges, key=lambda edge: found[edge])
    if found[edge] >= to_dbu(layout, inset):
        return []
    return [f"edges: {name} is {um(layout, found[edge])} um from the {edge} edge, the template keeps {inset} um"]


def check_edges(layout, cell, frame):
    misses = inset_miss(layout, shapes(layout, cell, "NWell"), frame, TEMPLATE.nwell_inset_um, "NWell")
    misses += inset_miss(layout, shapes(layout, cell, "pSD"), frame, TEMPLATE.psd_inset_um, "pSD")
    for name, purpose in HBT_LAYERS:
        misses += inset_miss(layout, shapes(layout, cell, name, purpose), frame, TEMPLATE.hbt_inset_um, f"{name}.{purpose}")

    for name in CLEAR_LAYERS:
        region = shapes(layout, cell, name)
        if name == "Metal1":
            region -= lines(layout, region, frame, (frame.bottom, frame.top), to_dbu(layout, TEMPLATE.rail_width_um))
            name = "Metal1 off the rails"
        elif name == "Metal3":
            centres = (to_dbu(layout, TEMPLATE.vbias_y_um), to_dbu(layout, TEMPLATE.vdd_y_um))
            region -= lines(layout, region, frame, centres, to_dbu(layout, TEMPLATE.track_width_um))
            name = "Metal3 off the tracks"
        misses += inset_miss(layout, region, frame, TEMPLATE.edge_clear_um, name, ("left", "right"))
    return misses


# TAPS

def ntaps(activ, nwell, psd, gatpoly, cont):
    return activ.inside(nwell).outside(psd).not_overlapping(gatpoly).covering(cont)


def ptaps(activ, nwell, psd, gatpoly, cont):
    return activ.inside(psd).outside(nwell).not_overlapping(gatpoly).covering(cont)


def check_taps(layout, cell):
    activ = shapes(layout, cell, "Activ", required=True)
    cont = shapes(layout, cell, "Cont", required=True)
    nwell = shapes(layout, cell, "NWell", required=True)
    psd = shapes(layout, cell, "pSD", required=True)
    gatpoly = shapes(layout, cell, "GatPoly")
    misses = []
    if ntaps(activ, nwell, psd, gatpoly, cont).is_empty():
        misses.append("taps: no ntap (Activ inside NWell, outside pSD, free of GatPoly, with Cont)")
    if ptaps(activ, nwell, psd, gatpoly, cont).is_empty():
        misses.append("taps: no ptap (Activ inside pSD, outside NWell, free of GatPoly, with Cont)")
    return misses


# LATCH-UP
# The kit's LU.b passes an N+ Activ polygon that reaches its tie distance anywhere, so a long device can have a far end
# with no tie. We measure every part of it.

LATCHUP_SIDES = 256   # corners on the 1 nm grid, within 3 nm of the circle


def latchup_reach(layout):
    try:
        return to_dbu(layout, rule("LU_b"))
    except RuleError as error:
        raise TemplateError(f"latch-up: {error}") from error


def circle(radius, sides=LATCHUP_SIDES):
    angles = [2 * math.pi * step / sides for step in range(sides)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))) for angle in angles])


def far_from_ties(nactiv, ties, reach):
    """Parts of nactiv farther than reach from every tie."""
    return nactiv - ties.minkowski_sum(circle(reach))


def check_latchup(layout, cell):
    activ = shapes(layout, cell, "Activ", required=True)
    cont = shapes(layout, cell, "Cont", required=True)
    nwell = shapes(layout, cell, "NWell")
    psd = shapes(layout, cell, "pSD")
    block = shapes(layout, cell, "nSD", "block")
    gatpoly = shapes(layout, cell, "GatPoly")
    reach = latchup_reach(layout)
    nactiv = activ - psd - block - nwell
    misses = []
    for part in pieces(far_from_ties(nactiv, ptaps(activ, nwell, psd, gatpoly, cont), reach)):
        x, y = (part.left + part.right) / 2, (part.bottom + part.top) / 2
        misses.append(f"latch-up: N+ Activ at ({um(layout, x)}, {um(layout, y)}) is over {um(layout, reach)} um "
                      f"from every ptap (LU.b), in ({um(layout, part.left)}, {um(layout, part.bottom)}; "
                      f"{um(layout, part.right)}, {um(layout, part.top)})")
    return misses


# CELL

def check_cell(layout, cell, ports):
    """Every template miss of one cell, each as 'item: what was found'."""
    misses = []

    def run(check, *arguments):
        try:
            return check(*arguments)
        except MissingLayer as error:
            message = f"layers: {error}"
            if message not in misses:
                misses.append(message)
            return None

    result = run(check_boundary, layout, cell)
    frame = None
    if result is not None:
        frame, boundary_misses = result
        misses += boundary_misses
    if frame is not None:
        for found in (run(check_rails, layout, cell, frame), run(check_tracks, layout, cell, frame, ports),
                      run(check_landing, layout, cell, frame), run(check_edges, layout, cell, frame)):
            misses += found or []
    for found in (run(check_pins, layout, cell, ports), run(check_taps, layout, cell), run(check_latchup, layout, cell)):
        misses += found or []
    return misses


def read_cell(path, name=None):
    path = Path(path)
    name = name or path.stem
    if not path.is_file():
        raise TemplateError(f"{name}: GDS file {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"{name}: cannot read GDS file {path}: {str(error).splitlines()[0]}") from error
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise TemplateError(f"{name}: GDS file {path} has no cell {name} (top cells: {tops})")
    return layout, cell


def ports_from_spice(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{name}: cannot read schematic {path} for its ports: {error.strerror or error}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise TemplateError(f"{name}: schematic {path} has no .subckt {name} line")


def check_file(path, ports=None):
    layout, cell = read_cell(path)
    if ports is None:
        ports = ports_from_spice(ROOT / "cells" / cell.name / f"{cell.name}.spice", cell.name)
    try:
        misses = check_cell(layout, cell, ports)
    except TemplateError as error:
        raise TemplateError(f"{cell.name}: {error}") from error
    return cell.name, layout, ports, misses


def summary(layout, cell, ports):
    box = shapes(layout, cell, "prBoundary", "boundary").bbox()
    sites = box.width() // to_dbu(layout, TEMPLATE.site_um)
    pairs = " ".join(f"{positive}/{negative}" for positive, negative in pairs_of(ports)) or "none"
    vdd = "labelled" if "VDD" in ports else "unlabelled"
    return f"{um(layout, box.width())} x {um(layout, box.height())} um, {sites} sites, pin pairs {pairs}, VDD track {vdd}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m template.check")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--ports", help="comma-separated ports of the one cell given, instead of its schematic's .subckt line")
    arguments = parser.parse_args(argv)
    if arguments.ports is not None and len(arguments.gds) != 1:
        parser.error("--ports names the ports of one cell, so give exactly one GDS file with it")
    ports = None if arguments.ports is None else [port for port in re.split(r"[,\s]+", arguments.ports) if port]

    failed = False
    for path in arguments.gds:
        try:
            name, layout, cell_ports, misses = check_file(path, ports)
        except TemplateError as error:
            print(f"{error}")
            failed = True
            continue
        if misses:
            print(f"{name}: FAIL, {len(misses)} template miss(es)")
            for miss in misses:
                print(f"{name}: {miss}")
            failed = True
        else:
            print(f"{name}: pass ({summary(layout, layout.cell(name), cell_ports)})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
