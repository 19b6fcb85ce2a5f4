import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import CmlCell  # noqa: E402
from layout.draw import Box  # noqa: E402

# DEVICES
# npn13G2 along the row: name, collector, base, emitter, emitter count, centre of the first emitter.
# Master latch, reset switch around the shared clock shift, slave latch.
NPN = [
    ("Q1", "MXN", "D", "MNA", 1, 3.55),
    ("Q2", "MX", "DN", "MNA", 1, 9.85),
    ("Q5", "MNA", "CKLN", "MTAIL", 1, 16.15),
    ("Q6", "MNB", "CKL", "MTAIL", 1, 22.45),
    ("Q3", "MXN", "MQ", "MNB", 1, 28.75),
    ("Q4", "MX", "MQN", "MNB", 1, 35.05),
    ("Q7", "MQC", "MX", "MQ", 1, 41.35),
    ("Q8", "MQNC", "MXN", "MQN", 1, 47.65),
    ("Q12", "MX", "R", "RE", 1, 53.95),
    ("Q14", "RC", "RN", "RE", 1, 60.25),
    ("Q11", "VCC", "VCC", "CC", 1, 66.55),
    ("Q9", "CC", "CK", "CKL", 1, 72.85),
    ("Q10", "CC", "CKN", "CKLN", 1, 79.15),
    ("Q16", "RE", "RB", "RS", 2, 85.45),
    ("Q13", "SX", "R", "RE", 1, 93.6),
    ("Q21", "SXN", "MQ", "SNA", 1, 99.9),
    ("Q22", "SX", "MQN", "SNA", 1, 106.2),
    ("Q25", "SNA", "CKL", "STAIL", 1, 112.5),
    ("Q26", "SNB", "CKLN", "STAIL", 1, 118.8),
    ("Q23", "SXN", "Q", "SNB", 1, 125.1),
    ("Q24", "SX", "QN", "SNB", 1, 131.4),
    ("Q27", "QC", "SX", "Q", 1, 137.7),
    ("Q28", "QNC", "SXN", "QN", 1, 144),
]

# series-gate tails: the clock pair, its source, and where the drain rises between the gate vias
TAILS = {"MTAIL": ("Q5", "Q6", "M1", 19.3), "STAIL": ("Q25", "Q26", "M2", 114.6)}

# sg13_lv_nmos on VBIAS: name, drain net, total width, length, fingers, left edge of Activ
MOS = [
    ("M1", "MTAIL", 16.0, 1.0, 8, 13.63),
    ("M3", "RT", 32.0, 1.0, 16, 52.5),
    ("M2", "STAIL", 16.0, 1.0, 8, 112.3),
]

# rppd: name, row, centre of the first pad, segment length, nets from left to right, width.
# XR13 and XR15 are two segments in parallel on a shared middle pad.
RPPD = [
    ("R11", 3, 25.9, 9.0, ["CKL", "VEE"]),
    ("R12", 4, 25.9, 9.0, ["VEE", "CKLN"]),
    ("R7", 3, 36.6, 13.5, ["VEE", "MQ"]),
    ("R8", 4, 37.6, 13.5, ["MQN", "VEE"]),
    ("R15", 3, 82.44, 0.5, ["RT", "RS", "RT"]),
    ("R17", 4, 89.8, 19.5, ["RB", "VEE"]),
    ("R27", 3, 124.5, 13.5, ["Q", "VEE"]),
    ("R28", 4, 125.5, 13.5, ["QN", "VEE"]),
    ("R1", 2, 38.3, 3.15, ["MX", "VCC"], 1.0),
    ("R9", 1, 41.35, 0.95, ["MQC", "VCC"]),
    ("R2", 2, 44.9, 3.15, ["MXN", "VCC"], 1.0),
    ("R10", 1, 47.65, 0.95, ["MQNC", "VCC"]),
    ("R13", 2, 70.0, 1.96, ["VCC", "RC", "VCC"]),
    ("R16", 1, 89.8, 19.5, ["RB", "VCC"]),
    ("R3", 2, 128.3, 3.15, ["SX", "VCC"], 1.0),
    ("R4", 2, 134.3, 3.15, ["SXN", "VCC"], 1.0),
    ("R29", 1, 137.7, 0.95, ["QC", "VCC"]),
    ("R30", 1, 144, 0.95, ["QNC", "VCC"]),
]

# output followers: collector straight up into its load above
FOLLOWERS = {"Q7": "R9", "Q8": "R10", "Q27": "R29", "Q28": "R30"}

# Metal3 track of each net; 20 and above pass over the collectors, 13 and below under the bases
TRACKS = {
    "D": 10, "DN": 10, "CKLN": 10, "Q": 10,
    "CKL": 11, "QN": 11,
    "MQ": 12,
    "MQN": 13,
    "CK": 14, "CKN": 14,
    "MTAIL": 16, "STAIL": 16,
    "R": 17,
    "RN": 18,
    "MNA": 20, "MNB": 20, "CC": 20, "SNA": 20, "SNB": 20,
    "MX": 21, "SX": 21,
    "MXN": 22, "SXN": 22,
    "RE": 23,
    "RC": 24,
}
PIN_X = {"D": 5.76, "DN": 6.72, "R": 56.16, "RN": 57.12, "CK": 74.88, "CKN": 75.84, "Q": 140.16, "QN": 141.12}

# the divider node RB on one Metal2 column right of the XQ16 emitters, from XR17 below to XR16 above
RB_X = 89.8

SITES = 308
PORTS = ["D", "DN", "CK", "CKN", "R", "RN", "Q", "QN", "VCC", "VEE", "VBIAS"]
PINS = {"D": ("INPUT", "SIGNAL"), "DN": ("INPUT", "SIGNAL"), "CK": ("INPUT", "CLOCK"), "CKN": ("INPUT", "CLOCK"),
        "R": ("INPUT", "SIGNAL"), "RN": ("INPUT", "SIGNAL"), "Q": ("OUTPUT", "SIGNAL"), "QN": ("OUTPUT", "SIGNAL"),
        "VCC": ("INOUT", "POWER"), "VEE": ("INOUT", "GROUND"), "VBIAS": ("INPUT", "ANALOG")}


def draw():
    cell = CmlCell("CMLDFFR_X1", sites=SITES)
    npn = {}
    for index, (name, collector, base, emitter, count, x) in enumerate(NPN):
        npn[name] = cell.npn(index, name, collector, base, emitter, count=count, x=x)
    mos = {name: cell.mos(name, drain, width / fingers, length, fingers, x) for name, drain, width, length, fingers, x in MOS}
    chains = {name: cell.rppd_chain(*place) for name, *place in RPPD}
    route = cell.router
    taps = {net: [] for net in TRACKS}

    # NPN13G2 TERMINALS
    for name, device in npn.items():
        if name == "Q16":
            continue
        collector, base, emitter = (device.nets[key] for key in "CBE")
        if collector == "VCC":
            cell.collector_to_vcc(device)
        elif name in FOLLOWERS:
            load = chains[FOLLOWERS[name]].pads[0]
            tap = cell.collector(device)
            route.via(1, collector, tap.x, tap.y)
            route.wire(2, collector, tap.x, tap.y, tap.x, load.cy)
            route.via(1, collector, tap.x, load.cy)
        else:
            taps[collector].append(cell.collector(device))
        if base == "VCC":
            cell.base_to_vcc(device)
        else:
            taps[base].append(cell.base(device))
        if emitter in TAILS:
            cell.emitter_on_track(device, emitter, TRACKS[emitter])
        else:
            taps[emitter].append(cell.emitter(device))

    # TAILS
    for tail, (left, right, source, x) in TAILS.items():
        route.track(tail, cell.track_y(TRACKS[tail]), npn[left].x, npn[right].x)
        cell.drain_up(mos[source], tail, x, TRACKS[tail])

    # RESET CASCODE
    cascode = npn["Q16"]
    taps["RE"].append(cell.collector(cascode))

    # emitter straight down onto the middle pad of XR15
    series = chains["R15"]
    emitter = cell.emitter(cascode)
    middle = series.pads[1]
    route.wire(2, "RS", emitter.x, cascode.y, emitter.x, middle.cy)
    route.via(1, "RS", emitter.x, middle.cy)

    # XR15 ends stepped down onto the drain bar of XM3, which runs on under the RS column; the column stops one
    # Metal2 space above the bar
    drain_y, bar = mos["M3"].drain_y, mos["M3"].drain_bar
    ends = [series.pads[0], series.pads[-1]]
    route.add(2, "RT", Box(bar.x1 - 0.1, bar.y0, ends[-1].cx + 0.145, bar.y1))
    for pad in ends:
        route.add(1, "RT", Box(pad.x0, drain_y - 0.145, pad.x1, pad.y1))
        route.via(1, "RT", pad.cx, drain_y)

    # base carried out past the emitters, where the RB column passes
    base = cascode.base
    route.add(1, "RB", Box(base.x1 - 0.1, base.y0, RB_X + 0.15, base.y1))
    bottom, top = chains["R17"].pads[0], chains["R16"].pads[0]
    for y in (bottom.cy, base.cy, top.cy):
        route.via(1, "RB", RB_X, y)
    route.wire(2, "RB", RB_X, bottom.cy, RB_X, top.cy)

    # RESISTOR ENDS
    for chain in chains.values():
        for index, net in enumerate(chain.nets):
            if net == "VCC":
                cell.end_to_vcc(chain, index)
            elif net == "VEE":
                cell.end_to_vee(chain, index)
            elif net in taps:
                taps[net].append(cell.resistor_end(chain, index))

    # PINS
    for name, x in PIN_X.items():
        taps[name].append(cell.pin_stripe(name, x))

    # NETS
    for net, track in TRACKS.items():
        if net not in TAILS:
            cell.net(net, track, taps[net])

    # SUPPLIES
    for x in (0.9, cell.width - 0.9):
        cell.vee_strap(x)
    cell.ptap(2.0, 11.0)
    cell.ptap(82.8, 88.8)
    cell.ptap(140.5, 146.5)
    cell.ntap(20.0, 24.0)
    cell.ntap(114.7, 118.7)
    return cell.finish(PORTS)


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/CMLDFFR_X1.gds")
