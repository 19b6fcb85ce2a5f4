import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout import devices  # noqa: E402
from layout.cell import ACTIV_Y, ISLAND_TOP, CmlCell, Tap  # noqa: E402
from layout.draw import Box  # noqa: E402
from rules.table import rule  # noqa: E402
from template.template import TEMPLATE  # noqa: E402

# DEVICES
# npn13G2 order along the row, with collector, base and emitter nets
NPN = [
    ("Q4", "VCC", "C", "F"),
    ("Q1", "CN", "A", "E"),
    ("Q3", "E", "CB", "CE"),
    ("Q2", "C", "AN", "E"),
    ("Q5", "VCC", "CN", "FN"),
]

# sg13_lv_nmos on VBIAS: name, drain net, total width, length, fingers, left edge of Activ
TAILS = [
    ("M1", "CT", 16.0, 1.0, 8, 1.0),
    ("M4", "S", 8.0, 1.0, 4, 41.0),
]

# sg13_lv_nmos on signal gates: name, drain, gate, source, total width, length, fingers, left edge of Activ
NMOS = [
    ("M2", "DP", "G", "S", 16.0, 0.13, 8, 47.5),
    ("M3", "DN", "GN", "S", 16.0, 0.13, 8, 52.5),
    ("M9", "K", "K", "VEE", 2.0, 0.13, 1, 58.1),
    ("M10", "O", "K", "VEE", 4.0, 0.13, 2, 59.7),
    ("M11", "ON", "O", "VEE", 1.48, 0.13, 1, 61.5),
    ("M13", "Y", "ON", "VEE", 2.96, 0.13, 2, 63.1),
]

# sg13_lv_pmos on the VDD island: name, drain, gate, total width, length, fingers, left edge of Activ
PMOS = [
    ("M5", "DP", "DP", 8.0, 0.13, 4, 42.0),
    ("M6", "O", "DP", 16.0, 0.13, 8, 45.0),
    ("M7", "DN", "DN", 8.0, 0.13, 4, 50.0),
    ("M8", "K", "DN", 8.0, 0.13, 4, 53.0),
    ("M12", "ON", "O", 2.24, 0.13, 1, 56.8),
    ("M14", "Y", "ON", 4.48, 0.13, 2, 58.4),
]
PMOS_TOP = ISLAND_TOP - 0.31     # Activ top, NW.c below the island's top
ISLAND = (41.6, 60.9)

# rppd, 0.5 um wide: name, row, centre of the first pad, segment length, nets from left to right
RPPD = [
    ("R6", 1, 2.1, 11.9, ["F", "G"]),
    ("R3", 1, 17.6, 19.5, ["CB", "VCC"]),
    ("R2", 2, 15.9, 2.4, ["VCC", "CN"]),
    ("R1", 2, 20.1, 2.4, ["C", "VCC"]),
    ("R8", 2, 27.3, 11.9, ["FN", "GN"]),
    ("R5", 3, 13.64, 0.5, ["CT", "CE"]),
    ("R7", 3, 17.8, 6.6, ["VEE", "G"]),
    ("R9", 3, 26.0, 6.6, ["VEE", "GN"]),
    ("R4", 4, 17.6, 19.5, ["CB", "VEE"]),
]

# Metal3 track of each net
TRACKS = {
    "A": 10, "AN": 10, "S": 10,
    "K": 11,
    "DP": 13,
    "DN": 14,
    "O": 15,
    "ON": 17,
    "Y": 18,
    "E": 20,
    "G": 21,
    "C": 22,
    "CN": 23,
    "GN": 24,
}
PIN_X = {"A": 12.48, "AN": 13.44, "Y": 65.28}
GATE_REACH = 0.6   # poly carried past the first finger to a contact of its own

SITES = 142
PORTS = ["A", "AN", "Y", "VCC", "VEE", "VBIAS", "VDD"]
PINS = {"A": ("INPUT", "SIGNAL"), "AN": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), "VCC": ("INOUT", "POWER"),
        "VEE": ("INOUT", "GROUND"), "VBIAS": ("INPUT", "ANALOG"), "VDD": ("INOUT", "POWER")}


def gate_tap(cell, mos, net):
    """Gate bar carried left of the first finger, contacted along its length; the tap is on the carried part."""
    bar = mos.gate_bar
    mos.gate_bar = Box(bar.x0 - GATE_REACH, bar.y0, bar.x1, bar.y1)
    cell.canvas.rect("GatPoly", mos.gate_bar)
    cell.contact_gate(mos, net, 0.1)
    return Tap(mos.gate_bar.x0 + 0.25, mos.gate_bar.cy, 1)


def to_vdd(cell, x):
    y = TEMPLATE.vdd_y_um
    cell.canvas.via(1, x, y)
    cell.canvas.via(2, x, y)
    cell.router.add(2, "VDD", Box(x - 0.145, y - 0.25, x + 0.145, y + 0.25))


def draw():
    cell = CmlCell("CML2CMOS_X1", sites=SITES)
    route = cell.router
    npn = {name: cell.npn(index, name, *nets) for index, (name, *nets) in enumerate(NPN)}
    tails = {name: cell.mos(name, drain, width / fingers, length, fingers, x)
             for name, drain, width, length, fingers, x in TAILS}
    chains = {name: cell.rppd_chain(*place) for name, *place in RPPD}
    taps = {net: [] for net in TRACKS}

    # NPN13G2 TERMINALS
    for device in npn.values():
        collector, base, emitter = (device.nets[key] for key in "CBE")
        if collector == "VCC":
            cell.collector_to_vcc(device)
        else:
            taps[collector].append(cell.collector(device))
        if base in taps:
            taps[base].append(cell.base(device))
        if emitter in taps:
            taps[emitter].append(cell.emitter(device))

    # FOLLOWER LOADS
    # each follower's emitter column runs straight up onto the first pad of its divider
    for name, chain in (("Q4", "R6"), ("Q5", "R8")):
        tap, pad, net = cell.emitter(npn[name]), chains[chain].pads[0], chains[chain].nets[0]
        route.wire(2, net, tap.x, tap.y, tap.x, pad.cy)
        route.via(1, net, tap.x, pad.cy)

    # CASCODE BASE
    # one Metal2 column from XR4 below through the base of XQ3 to XR3 above
    base = cell.base(npn["Q3"])
    bottom, top = chains["R4"].pads[0], chains["R3"].pads[0]
    for y in (bottom.cy, base.y, top.cy):
        route.via(1, "CB", base.x, y)
    route.wire(2, "CB", base.x, bottom.cy, base.x, top.cy)

    # SWITCH TAIL
    emitter, pad = cell.emitter(npn["Q3"]), chains["R5"].pads[1]
    route.wire(2, "CE", emitter.x, emitter.y, emitter.x, pad.cy)
    route.via(1, "CE", emitter.x, pad.cy)
    tail, pad = tails["M1"], chains["R5"].pads[0]
    route.add(2, "CT", Box(tail.drain_bar.x1 - 0.1, tail.drain_bar.y0, pad.cx + 0.145, tail.drain_bar.y1))
    route.add(1, "CT", Box(pad.x0, tail.drain_y - 0.145, pad.x1, pad.y1))
    route.via(1, "CT", pad.cx, tail.drain_y)

    # RESISTOR ENDS
    for chain in chains.values():
        for index in (0, -1):
            net = chain.nets[index]
            if net == "VEE":
                cell.end_to_vee(chain, index)
            elif net == "VCC" and chain.row == 2:
                cell.end_to_vcc(chain, index)
            elif net == "VCC":
                # XR8 lies in row 2 above this end, so the end rises on Metal2
                pad = chain.pads[index]
                cell.column_to_vcc(pad.cx, pad.cy)
            elif net in ("G", "GN", "C", "CN"):
                taps[net].append(cell.resistor_end(chain, index))

    # CMOS PAIR AND MIRRORS
    taps["S"].append(cell.drain(tails["M4"], 43.2))
    for name, drain, gate, source, width, length, fingers, x in NMOS:
        finger = width / fingers
        mos = devices.nmos(cell.canvas, x, ACTIV_Y, finger, length, fingers)
        mos.name = name
        if source == "VEE":
            for strip in mos.sources:
                route.add(1, "VEE", Box(strip.x0, TEMPLATE.rail_width_um / 2 - 0.1, strip.x1, strip.y1))
            cell.join_drains(mos, drain, ACTIV_Y + finger / 2)
        else:
            cell.join_drains(mos, source, ACTIV_Y + 0.47, mos.sources)
            taps[source].append(cell.drain(mos, mos.sources[0].cx))
            cell.join_drains(mos, drain, ACTIV_Y + finger - 0.48)
        taps[drain].append(cell.drain(mos, mos.drains[(len(mos.drains) - 1) // 2].cx))
        if gate in ("G", "GN"):
            cell.contact_gate(mos, gate, 0.1)
            taps[gate].append(Tap(mos.sources[-2].cx, mos.gate_bar.cy, 1))
        else:
            taps[gate].append(gate_tap(cell, mos, gate))

    # PMOS LOADS AND INVERTERS
    left, right = None, None
    for name, drain, gate, width, length, fingers, x in PMOS:
        finger = width / fingers
        mos = devices.pmos(cell.canvas, x, PMOS_TOP - finger, finger, length, fingers)
        left, right = left or mos.activ.x0, mos.activ.x1
        mos.name = name
        for strip in mos.sources:
            route.keep(1, "VDD", strip)
            to_vdd(cell, strip.cx)
        cell.join_drains(mos, drain, PMOS_TOP - finger / 2 - 0.2)
        taps[drain].append(cell.drain(mos, mos.drains[-1].cx))
        taps[gate].append(gate_tap(cell, mos, gate))

    # VDD ISLAND
    # one pSD over the whole pMOS group, because the gaps between its devices are narrower than pSD.b
    lowest = PMOS_TOP - max(place[3] / place[5] for place in PMOS)
    cell.canvas.rect("pSD", Box(left, lowest, right, PMOS_TOP).grown(rule("pSD_c"), 0.3))
    cell.canvas.rect("NWell", Box(ISLAND[0], lowest - rule("NW_c"), ISLAND[1], ISLAND_TOP))
    size = rule("Cnt_a") + 2 * rule("Cnt_c") + 0.06
    ntap = Box(ISLAND[1] - rule("NW_e") - size, lowest, ISLAND[1] - rule("NW_e"), ISLAND_TOP - rule("NW_e"))
    devices.ntap(cell.canvas, ntap)
    route.keep(1, "VDD", ntap)
    to_vdd(cell, ntap.cx)
    track = TEMPLATE.track_width_um / 2
    vdd = Box(0, TEMPLATE.vdd_y_um - track, cell.width, TEMPLATE.vdd_y_um + track)
    cell.canvas.rect("Metal3", vdd, "pin")
    cell.canvas.label("Metal3", "VDD", 1.0, TEMPLATE.vdd_y_um)

    # PINS
    for name, x in PIN_X.items():
        taps[name].append(cell.pin_stripe(name, x))

    # NETS
    for net, track in TRACKS.items():
        cell.net(net, track, taps[net])

    # SUPPLIES
    cell.ptap(15.5, 16.6)
    cell.ptap(65.6, 67.6)
    return cell.finish(PORTS)


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/CML2CMOS_X1.gds")
