import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import CmlCell  # noqa: E402

# DEVICES
# npn13G2 order along the row, with collector, base and emitter nets
NPN = [
    ("Q11", "VCC", "VCC", "CC"),
    ("Q9", "CC", "CK", "CKL"),
    ("Q10", "CC", "CKN", "CKLN"),
    ("Q1", "XN", "D", "NA"),
    ("Q2", "X", "DN", "NA"),
    ("Q5", "NA", "CKL", "TAIL"),
    ("Q6", "NB", "CKLN", "TAIL"),
    ("Q3", "XN", "Q", "NB"),
    ("Q4", "X", "QN", "NB"),
    ("Q7", "VCC", "X", "Q"),
    ("Q8", "VCC", "XN", "QN"),
]

# sg13_lv_nmos tail on VBIAS: name, drain net, total width, length, fingers, left edge of Activ
MOS = [
    ("M1", "TAIL", 16.0, 1.0, 8, 32.53),
]

# rppd chains, each segment 0.5 um wide: row, left end x, segment length, nets from left to right
RPPD = [
    (2, 29.7, 1.45, ["X", "VCC"]),
    (2, 33.1, 1.45, ["XN", "VCC"]),
    (4, 6.7, 9.0, ["CKL", "VEE"]),
    (3, 19.3, 9.0, ["CKLN", "VEE"]),
    (4, 44.6, 13.5, ["Q", "VEE"]),
    (3, 50.8, 13.5, ["QN", "VEE"]),
]

SITES = 147
PORTS = ["D", "DN", "CK", "CKN", "Q", "QN", "VCC", "VEE", "VBIAS"]
PINS = {"D": ("INPUT", "SIGNAL"), "DN": ("INPUT", "SIGNAL"), "CK": ("INPUT", "CLOCK"), "CKN": ("INPUT", "CLOCK"),
        "Q": ("OUTPUT", "SIGNAL"), "QN": ("OUTPUT", "SIGNAL"), "VCC": ("INOUT", "POWER"), "VEE": ("INOUT", "GROUND"),
        "VBIAS": ("INPUT", "ANALOG")}


def draw():
    cell = CmlCell("CMLLAT_X1", sites=SITES)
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
                       cell.resistor_end(chains[0], 0)])
    cell.net("XN", 22, [cell.collector(npn["Q1"]), cell.collector(npn["Q3"]), cell.base(npn["Q8"]),
                        cell.resistor_end(chains[1], 0)])

    # OUTPUTS AND HOLD PAIR
    cell.net("Q", 23, [cell.emitter(npn["Q7"]), cell.base(npn["Q3"]), cell.resistor_end(chains[4], 0),
                       cell.pin_stripe("Q", 57.12)])
    cell.net("QN", 24, [cell.emitter(npn["Q8"]), cell.base(npn["Q4"]), cell.resistor_end(chains[5], 0),
                        cell.pin_stripe("QN", 58.08)])

    # CLOCK SHIFT
    cell.net("CKL", 12, [cell.emitter(npn["Q9"]), cell.base(npn["Q5"]), cell.resistor_end(chains[2], 0)])
    cell.net("CKLN", 13, [cell.emitter(npn["Q10"]), cell.base(npn["Q6"]), cell.resistor_end(chains[3], 0)])
    cell.net("CC", 25, [cell.emitter(npn["Q11"]), cell.collector(npn["Q9"]), cell.collector(npn["Q10"])])

    # INPUTS
    cell.net("CK", 11, [cell.base(npn["Q9"]), cell.pin_stripe("CK", 12.0)])
    cell.net("CKN", 11, [cell.base(npn["Q10"]), cell.pin_stripe("CKN", 12.96)])
    cell.net("D", 10, [cell.base(npn["Q1"]), cell.pin_stripe("D", 24.96)])
    cell.net("DN", 10, [cell.base(npn["Q2"]), cell.pin_stripe("DN", 25.92)])

    # SUPPLIES
    for name in ("Q11", "Q7", "Q8"):
        cell.collector_to_vcc(npn[name])
    cell.base_to_vcc(npn["Q11"])
    for chain in chains[:2]:
        cell.end_to_vcc(chain, -1)
    for chain in chains[2:]:
        cell.end_to_vee(chain, -1)
    for x in (0.9, 69.6):
        cell.vee_strap(x)
    cell.ntap(37.3, 39.3)
    cell.ptap(19.4, 25.4)
    return cell.finish(PORTS)


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/CMLLAT_X1.gds")
