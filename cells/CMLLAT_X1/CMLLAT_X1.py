import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import CmlCell  # noqa: E402

# DEVICES
# npn13G2 order along the row, with collector, base and emitter nets
NPN = [
    ("Q9", "CC9", "CK", "CKL"),
    ("Q10", "CC10", "CKN", "CKLN"),
    ("Q1", "XN", "D", "NA"),
    ("Q2", "X", "DN", "NA"),
    ("Q5", "NA", "CKL", "TAIL"),
    ("Q6", "NB", "CKLN", "TAIL"),
    ("Q3", "XN", "Q", "NB"),
    ("Q4", "X", "QN", "NB"),
    ("Q7", "VCC", "X", "Q"),
    ("Q8", "VCC", "XN", "QN"),
]

# sg13_lv_nmos sources on VBIAS: name, drain net, total width, length, fingers, left edge of Activ
MOS = [
    ("M9", "SCK", 12.0, 1.0, 6, 0.6),
    ("M10", "SCKN", 12.0, 1.0, 6, 9.8),
    ("M1", "TAIL", 16.0, 1.0, 8, 26.23),
    ("M7", "SQ", 12.0, 1.0, 6, 45.9),
    ("M8", "SQN", 12.0, 1.0, 6, 55.2),
]

# rppd chains, each segment 0.5 um wide: row, left end x, segment length, nets from left to right
RPPD = [
    (2, 3.55, 2.265, ["CC9", "R9_1", "VCC"]),
    (2, 11.3, 2.265, ["CC10", "R10_1", "VCC"]),
    (2, 23.4, 1.45, ["X", "VCC"]),
    (2, 26.8, 1.45, ["XN", "VCC"]),
    (1, 2.6, 3.335, ["CKL", "SCK"]),
    (1, 11.9, 3.335, ["CKLN", "SCKN"]),
    (1, 24.0, 2.875, ["Q", "R7_1", "R7_2", "SQ"]),
    (1, 37.4, 2.875, ["QN", "R8_1", "R8_2", "SQN"]),
]

PORTS = ["D", "DN", "CK", "CKN", "Q", "QN", "VCC", "VEE", "VBIAS"]
PINS = {"D": ("INPUT", "SIGNAL"), "DN": ("INPUT", "SIGNAL"), "CK": ("INPUT", "CLOCK"), "CKN": ("INPUT", "CLOCK"),
        "Q": ("OUTPUT", "SIGNAL"), "QN": ("OUTPUT", "SIGNAL"), "VCC": ("INOUT", "POWER"), "VEE": ("INOUT", "GROUND"),
        "VBIAS": ("INPUT", "ANALOG")}


def draw():
    cell = CmlCell("CMLLAT_X1", sites=134)
    npn = {name: cell.npn(index, name, *nets) for index, (name, *nets) in enumerate(NPN)}
    mos = {name: cell.mos(name, drain, width / fingers, length, fingers, x) for name, drain, width, length, fingers, x in MOS}
    chains = [cell.rppd_chain(row, x, length, nets) for row, x, length, nets in RPPD]
    route = cell.router

    # EMITTER-COUPLED NODES
    route.track("TAIL", cell.track_y(16), npn["Q5"].x, npn["Q6"].x)
    for name in ("Q5", "Q6"):
        cell.emitter_on_track(npn[name], "TAIL", 16)
    cell.drain_up(mos["M1"], "TAIL", (npn["Q5"].x + npn["Q6"].x) / 2, 16)

    cell.net("NA", 20, [cell.emitter(npn["Q1"]), cell.emitter(npn["Q2"]), cell.collector(npn["Q5"])])
    cell.net("NB", 20, [cell.collector(npn["Q6"]), cell.emitter(npn["Q3"]), cell.emitter(npn["Q4"])])

    # LOADS AND FOLLOWER INPUTS
    cell.net("X", 21, [cell.collector(npn["Q2"]), cell.collector(npn["Q4"]), cell.base(npn["Q7"]),
                       cell.resistor_end(chains[2], 0)])
    cell.net("XN", 22, [cell.collector(npn["Q1"]), cell.collector(npn["Q3"]), cell.base(npn["Q8"]),
                        cell.resistor_end(chains[3], 0)])

    # OUTPUTS AND HOLD PAIR
    cell.net("Q", 23, [cell.emitter(npn["Q7"]), cell.base(npn["Q3"]), cell.resistor_end(chains[6], 0),
                       cell.pin_stripe("Q", 50.88)])
    cell.net("QN", 24, [cell.emitter(npn["Q8"]), cell.base(npn["Q4"]), cell.resistor_end(chains[7], 0),
                        cell.pin_stripe("QN", 51.84)])

    # CLOCK SHIFT
    cell.net("CKL", 12, [cell.emitter(npn["Q9"]), cell.base(npn["Q5"]), cell.resistor_end(chains[4], 0)])
    cell.net("CKLN", 13, [cell.emitter(npn["Q10"]), cell.base(npn["Q6"]), cell.resistor_end(chains[5], 0)])
    cell.collector_to_chain(npn["Q9"], chains[0])
    cell.net("CC10", 25, [cell.collector(npn["Q10"]), cell.resistor_end(chains[1], 0)])

    # PULL-DOWN SOURCES
    cell.net("SCK", 26, [cell.drain(mos["M9"], 7.65), cell.resistor_end(chains[4], -1)])
    cell.net("SCKN", 27, [cell.drain(mos["M10"], 14.09), cell.resistor_end(chains[5], -1)])
    cell.net("SQ", 26, [cell.drain(mos["M7"], 50.19), cell.resistor_end(chains[6], -1)])
    cell.net("SQN", 27, [cell.drain(mos["M8"], 56.73), cell.resistor_end(chains[7], -1)])

    # INPUTS
    cell.net("CK", 11, [cell.base(npn["Q9"]), cell.pin_stripe("CK", 5.76)])
    cell.net("CKN", 11, [cell.base(npn["Q10"]), cell.pin_stripe("CKN", 6.72)])
    cell.net("D", 10, [cell.base(npn["Q1"]), cell.pin_stripe("D", 18.72)])
    cell.net("DN", 10, [cell.base(npn["Q2"]), cell.pin_stripe("DN", 19.68)])

    # SUPPLIES
    for name in ("Q7", "Q8"):
        cell.collector_to_vcc(npn[name])
    for chain in chains[:4]:
        cell.end_to_vcc(chain, -1)
    cell.ntap(31.0, 33.0)
    cell.ptap(19.4, 25.4)
    return cell.finish(PORTS)


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/CMLLAT_X1.gds")
