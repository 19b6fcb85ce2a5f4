import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import ARM, CmlCell  # noqa: E402
from layout.draw import Box  # noqa: E402

# DEVICES
# npn13G2 along the row: name, collector, base, emitter, emitter count, centre of the first emitter
NPN = [
    ("Q6", "VCC", "VCC", "T1", 1, 3.55),
    ("Q7", "T1", "T1", "T2", 1, 9.85),
    ("Q11", "PA", "SN", "SE", 1, 16.15),
    ("Q13", "SN", "SN", "SND", 1, 22.45),
    ("Q12", "SND", "B", "E", 1, 28.75),
    ("Q1", "PA", "PA", "KA", 1, 35.05),
    ("Q3", "CA", "B", "EA", 8, 41.35),
    ("Q4", "CB", "B", "E", 1, 60.6),
    ("Q2", "PB", "PB", "KB", 1, 66.9),
    ("Q5", "ZF", "PB", "F", 1, 73.2),
    ("Q8", "Y", "T2", "D", 1, 79.5),
    ("Q9", "VCC", "VCC", "KC", 1, 85.8),
    ("Q10", "KD", "Z", "KE", 1, 92.1),
    ("Q15", "KA", "KA", "PA", 1, 98.4),
]

# sg13_lv_nmos on VBIAS: name, drain net, total width, length, fingers, left edge of Activ
NMOS = [
    ("M5", "D", 4.0, 1.0, 2, 76.52),
    ("M6", "VBIAS", 4.0, 1.0, 2, 81.0),
    ("M9", "VEE", 12.0, 3.0, 6, 102.9),
]

# sg13_lv_pmos under VCC: name, drain net, gate net, total width, length, fingers, left edge of Activ, well net
PMOS = [
    ("M8", "VCC", "PB", 2.0, 2.0, 1, 36.4, "VCC"),
    ("M1", "PA", "PA", 4.0, 2.0, 2, 39.8, "VCC"),
    ("M2", "PB", "PA", 4.0, 2.0, 2, 45.6, "VCC"),
    ("M3", "ZF", "ZF", 16.0, 1.0, 8, 51.4, "VCC"),
    ("M4", "Z", "ZF", 16.0, 1.0, 8, 63.5, "VCC"),
    ("M7", "T1", "Z", 4.8, 4.0, 3, 105.9, "T1"),
]
NWELLS = [(35.9, 75.2, "VCC"), (105.59, 120.5, "T1")]

# rppd, 0.5 um wide: name, row, centre of the first pad, segment length, nets from left to right
RPPD = [
    ("R7", 4, 1.6, 10.0, ["T2", "VEE"]),
    ("R6", 4, 13.2, 1.45, ["B"] + [f"R6_{index}" for index in range(1, 12)] + ["VEE"]),
    ("R3", 4, 49.5, 3.9, ["E", "EA"]),
    ("R4", 4, 55.1, 7.4, ["E", "VEE"]),
    ("R10", 3, 1.6, 19.0, ["T2", "SE"]),
    ("R11", 3, 25.6, 38.0, ["SN", "T1"]),
    ("R1", 1, 15.5, 18.0, ["KA", "CA"]),
    ("R2", 2, 14.0, 18.0, ["CB", "KB"]),
    ("R8", 5, 103.5, 9.0, ["Y", "Z"]),
    ("R5", 6, 104.1, 13.0, ["F", "B"]),
    ("R9", 7, 105.25, 18.0, ["VBIAS", "KE"]),
    ("R12", 8, 102.9, 3.0, ["KC", "KD"]),
]

# Metal3 track of each net; 21 and above pass over the collectors, 13 and below under the bases
TRACKS = {
    "T1": 21,
    "SN": 22, "Y": 22,
    "SND": 23, "CA": 23, "ZF": 23, "KD": 23,
    "PB": 24,
    "CB": 25, "Z": 25,
    "PA": 26,
    "KB": 27, "KC": 27,
    "KA": 28,
    "B": 10,
    "E": 11, "SE": 11, "KE": 11,
    "EA": 12, "F": 12,
    "T2": 13,
}
VBIAS_TRACK = 8

SITES = 260
PORTS = ["VBIAS", "VCC", "VEE"]
PINS = {"VBIAS": ("OUTPUT", "ANALOG"), "VCC": ("INOUT", "POWER"), "VEE": ("INOUT", "GROUND")}


def draw():
    cell = CmlCell("BIASREF_X1", sites=SITES)
    npn = {}
    for index, (name, collector, base, emitter, count, x) in enumerate(NPN):
        npn[name] = cell.npn(index, name, collector, base, emitter, count=count, x=x)
    nmos = {name: cell.mos(name, drain, width / fingers, length, fingers, x) for name, drain, width, length, fingers, x in NMOS}
    for nwell in NWELLS:
        cell.nwell(*nwell)
    pmos = {name: cell.pmos(name, drain, gate, width / fingers, length, fingers, x, well)
            for name, drain, gate, width, length, fingers, x, well in PMOS}
    chains = {name: cell.rppd_chain(row, x, length, nets) for name, row, x, length, nets in RPPD}
    taps = {net: [] for net in TRACKS}

    # NPN13G2 TERMINALS
    for name, device in npn.items():
        collector, base, emitter = (device.nets[key] for key in "CBE")
        if collector == "VCC":
            cell.collector_to_vcc(device)
            cell.base_to_vcc(device)
        elif collector == base:
            taps[collector].append(cell.diode(device, above=TRACKS[collector] >= 21))
        else:
            taps[collector].append(cell.collector(device))
            taps[base].append(cell.base(device))
        tap = cell.emitter(device)
        if emitter in taps:
            taps[emitter].append(tap)

    # MOS TERMINALS
    # the replica's drain rises straight into the emitter column of Q8 above it
    column = npn["Q8"].x - ARM
    cell.drain(nmos["M5"], column)
    cell.router.wire(2, "D", column, nmos["M5"].drain_y, column, npn["Q8"].y)
    cell.drain_up(nmos["M6"], "VBIAS", nmos["M6"].drains[0].cx, VBIAS_TRACK)
    half = 0.5
    for strip in nmos["M9"].drains:
        cell.router.add(1, "VEE", Box(strip.x0, half - 0.1, strip.x1, strip.y1))
    for device in pmos.values():
        taps[device.gate_net].append(cell.gate(device, device.gate_metal.x0 + 0.25))
        if device.drain_net != "VCC":
            taps[device.drain_net].append(cell.drain(device, device.drains[-1].cx))

    # RESISTOR ENDS
    for chain in chains.values():
        for index in (0, -1):
            net = chain.nets[index]
            if net == "VEE":
                cell.end_to_vee(chain, index)
            elif net == "VBIAS":
                pad = chain.pads[index]
                cell.router.via(1, "VBIAS", pad.cx, pad.cy)
                cell.router.wire(2, "VBIAS", pad.cx, pad.cy, pad.cx, cell.track_y(VBIAS_TRACK))
                cell.router.via(2, "VBIAS", pad.cx, cell.track_y(VBIAS_TRACK))
            else:
                taps[net].append(cell.resistor_end(chain, index))

    # NETS
    for net, track in TRACKS.items():
        cell.net(net, track, taps[net])

    # SUPPLIES
    cell.vee_strap(0.9)
    cell.ptap(85.2, 94.8)
    # the ring ties end over 20 um from XM9's right end (LU.b)
    cell.ptap_right_of(nmos["M9"])
    return cell.finish(PORTS)


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/BIASREF_X1.gds")
