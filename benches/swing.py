import os
import re
import sys
from pathlib import Path

from benches.limits import BenchError
from benches.waves import interpolate, read_columns

WAVES = "swing.dat"
CONTROLS = ("sck", "sld", "sdd", "sr", "sa")
CONTROL_TOLERANCE = 0.05
READ_BEFORE_END = 50e-12
SETTLE_LOOKBACK = 0.3e-9
SETTLED_V = 5e-3
VBIAS = "v(vb4)"
VBIAS_SETTLED_V = 2e-3
RAIL_SHARE = 0.1

# V_DIG BOUND
# The V_dig bench's sweep (benches/v_dig.spice) at each corner and temperature; row v_dig_bound holds the sweep to
# these values, so a change of the switch or its tail current fails there until this table follows.
VDIG_BOUND = {
    ("tt", -40): 0.1301,
    ("tt", 27): 0.1656,
    ("tt", 125): 0.2195,
    ("ss", -40): 0.1321,
    ("ss", 27): 0.1674,
    ("ss", 125): 0.2210,
}

# PAIRS
# Nodes as wrdata names them. The converter's nMOS pair (G, GN) is driven at about 0.18 V by design, so it is
# reported and O, the node that it steers, is judged against its rail instead.
PAIRS = {
    "CMLLAT_X1": {
        "X/XN": ("v(xlat.x)", "v(xlat.xn)"),
        "Q/QN": ("v(lq)", "v(lqn)"),
        "CKL/CKLN": ("v(xlat.ckl)", "v(xlat.ckln)"),
    },
    "CMLDFFR_X1": {
        "MX/MXN": ("v(xdff.mx)", "v(xdff.mxn)"),
        "MQ/MQN": ("v(xdff.mq)", "v(xdff.mqn)"),
        "SX/SXN": ("v(xdff.sx)", "v(xdff.sxn)"),
        "Q/QN": ("v(dq)", "v(dqn)"),
        "CKL/CKLN": ("v(xdff.ckl)", "v(xdff.ckln)"),
    },
    "CML2CMOS_X1": {
        "C/CN": ("v(xc2c.c)", "v(xc2c.cn)"),
        "F/FN": ("v(xc2c.f)", "v(xc2c.fn)"),
    },
}
OUTPUTS = {"CMLLAT_X1": "Q/QN", "CMLDFFR_X1": "Q/QN"}
DRIVE = ("v(xc2c.g)", "v(xc2c.gn)")
CMOS = {"O": "v(xc2c.o)", "Y": "v(y)"}
RAILS = ("v(vdd)", "v(vee)")

# D4 EXEMPTION
# With R asserted, CK low and D high, the open master of CMLDFFR_X1 is pulled one way by D and the other by the
# reset switch and rests near zero. The slave holds in that phase and the master falls to 0 when CK rises, so the
# master's pair (MX/MXN and its follower copy MQ/MQN) is reported there and not judged.
EXEMPT = {("CMLDFFR_X1", "R1 CK0 D1"): ("MX/MXN", "MQ/MQN")}

STATES = {
    "CMLLAT_X1": {"CK1 D0", "CK1 D1", "CK0 D0 Q0", "CK0 D0 Q1", "CK0 D1 Q0", "CK0 D1 Q1"},
    "CMLDFFR_X1": {"R1 CK0 D0", "R1 CK0 D1", "R1 CK1 D0", "R1 CK1 D1"}
    | {f"R0 CK{ck} D{d} Q{q}" for ck in (0, 1) for d in (0, 1) for q in (0, 1)},
    "CML2CMOS_X1": {"A0", "A1"},
}


def read_waves(path):
    columns = read_columns(path)
    if "time" not in columns:
        raise BenchError(f"{path}: no time column")
    return columns


def value_at(columns, name, time):
    """A vector linearly interpolated at one time."""
    if name not in columns:
        raise BenchError(f"no vector {name}")
    return interpolate(columns["time"], columns[name], time)


def read_slots(deck):
    """Start, slot length and slot count from the deck's .param lines."""
    if not Path(deck).is_file():
        raise BenchError(f"no deck {deck}")
    text = Path(deck).read_text()
    found = {}
    for name in ("slot", "start", "slots"):
        match = re.search(rf"(?<=\s){name}=([\d.eE+-]+)(n?)(?=\s|$)", text, re.M)
        if not match:
            raise BenchError(f"{deck}: no .param {name}")
        found[name] = float(match.group(1)) * (1e-9 if match.group(2) else 1)
    slots = int(round(found["slots"]))
    if slots < 1 or found["slot"] <= SETTLE_LOOKBACK + READ_BEFORE_END:
        raise BenchError(f"{deck}: slot {found['slot']:.3e} s for {slots} slots")
    return found["start"], found["slot"], slots


def control_bits(columns, time):
    bits = {}
    for name in CONTROLS:
        value = value_at(columns, f"v({name})", time)
        bit = round(value)
        if bit not in (0, 1) or abs(value - bit) > CONTROL_TOLERANCE:
            raise BenchError(f"control {name} at {value:.3f} at {time:.3e} s")
        bits[name] = bit
    return bits


def state_names(bits, signs):
    """Each cell's state from the control bits and the sign of its output pair."""
    latch = f"CK{bits['sck']} D{bits['sld']}"
    if not bits["sck"]:
        latch += f" Q{signs['CMLLAT_X1']}"
    flop = f"R{bits['sr']} CK{bits['sck']} D{bits['sdd']}"
    if not bits["sr"]:
        flop += f" Q{signs['CMLDFFR_X1']}"
    return {"CMLLAT_X1": latch, "CMLDFFR_X1": flop, "CML2CMOS_X1": f"A{bits['sa']}"}


class Logic:
    """The output each cell must hold, slot by slot, from the control bits."""

    def __init__(self):
        self.latch = None
        self.master = None
        self.flop = None

    def step(self, bits):
        if bits["sck"]:
            self.latch = bits["sld"]
        if bits["sr"]:
            self.master = 0
            self.flop = 0
        elif bits["sck"]:
            self.flop = self.master
        else:
            self.master = bits["sdd"]
        return {"CMLLAT_X1": self.latch, "CMLDFFR_X1": self.flop, "CML2CMOS_X1": bits["sa"]}


def settled(margin, drift):
    """A margin that a value still moving by more than SETTLED_V over the look-back cannot exceed."""
    return margin if drift <= SETTLED_V else min(margin, SETTLED_V - drift)


def judge(columns, start, slot, slots, vdig):
    """Every judged item per slot, as (slot, cell, state, item, value, margin), and the reported extras."""
    first = value_at(columns, VBIAS, start + slot - READ_BEFORE_END)
    last = value_at(columns, VBIAS, start + slots * slot - READ_BEFORE_END)
    if abs(last - first) > VBIAS_SETTLED_V:
        raise BenchError(f"VBIAS moves from {first:.4f} to {last:.4f} V over the states")
    items = []
    reported = {}
    seen = {cell: set() for cell in STATES}
    logic = Logic()
    for index in range(1, slots + 1):
        time = start + index * slot - READ_BEFORE_END
        earlier = time - SETTLE_LOOKBACK
        bits = control_bits(columns, time)
        expected = logic.step(bits)

        def difference(nodes, at=time):
            return value_at(columns, nodes[0], at) - value_at(columns, nodes[1], at)

        signs = {cell: int(difference(PAIRS[cell][pair]) > 0) for cell, pair in OUTPUTS.items()}
        states = state_names(bits, signs)
        for cell, state in states.items():
            # A latch's state before its first transparent phase comes from power-up, so it does not count as reached.
            if cell not in OUTPUTS or expected[cell] is not None:
                seen[cell].add(state)
            exempt = EXEMPT.get((cell, state), ())
            for pair, nodes in PAIRS[cell].items():
                value = difference(nodes)
                drift = abs(value - difference(nodes, earlier))
                if pair in exempt:
                    reported[f"{cell}_d4_{pair.split('/')[0].lower()}_v"] = abs(value)
                    continue
                items.append((index, cell, state, pair, value, settled(abs(value) - vdig, drift)))
            if cell in OUTPUTS and expected[cell] is not None and signs[cell] != expected[cell]:
                items.append((index, cell, state, "logic " + OUTPUTS[cell], difference(PAIRS[cell][OUTPUTS[cell]]), -1.0))

        vdd = value_at(columns, RAILS[0], time)
        vee = value_at(columns, RAILS[1], time)
        limit = RAIL_SHARE * (vdd - vee)
        for name, node in CMOS.items():
            value = value_at(columns, node, time)
            distance = vdd - value if bits["sa"] else value - vee
            drift = abs(value - value_at(columns, node, earlier))
            items.append((index, "CML2CMOS_X1", states["CML2CMOS_X1"], name, value, settled(limit - distance, drift)))
        drive = abs(value_at(columns, DRIVE[0], time) - value_at(columns, DRIVE[1], time))
        reported["CML2CMOS_X1_drive_min_v"] = min(drive, reported.get("CML2CMOS_X1_drive_min_v", drive))

    for cell, required in STATES.items():
        missing = required - seen[cell]
        if missing:
            raise BenchError(f"{cell}: states not reached: {', '.join(sorted(missing))}")
    return items, reported


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    sample = os.environ.get("SIGNOFF_SEED", "nominal")
    try:
        temperature = round(float(os.environ.get("SIGNOFF_TEMP", "")))
        vdig = VDIG_BOUND.get((corner, temperature))
        if vdig is None:
            raise BenchError(f"no V_dig bound for corner {corner!r} at {temperature} C")
        start, slot, slots = read_slots(folder / "run.sp")
        columns = read_waves(folder / WAVES)
        items, reported = judge(columns, start, slot, slots, vdig)
    except (BenchError, ValueError, OverflowError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    print(f"vdig_v = {vdig:.4f}")
    for cell in STATES:
        judged = [item for item in items if item[1] == cell]
        misses = [item for item in judged if item[5] < 0]
        least = min(judged, key=lambda item: item[5])
        print(f"{cell}_pass = {0 if misses else 1}")
        print(f"{cell}_margin_v = {least[5]:.4f}")
        print(f"least margin of {cell}: {least[3]} in slot {least[0]} ({least[2]}), {least[4]:+.4f} V")
        for index, _, state, pair, value, margin in misses:
            print(f"miss: sample {sample}, {cell}, {pair}, slot {index} ({state}), {value:+.4f} V, margin {margin:+.4f} V")
    for name, value in sorted(reported.items()):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
