from dataclasses import dataclass

NS = 1e-9
PS = 1e-12
FF = 1e-15

# GRIDS
# Input transition (20 to 80 %) and load. Every pin that is not swept is driven at the default slew.
GRID = {
    "slew": [10 * PS, 30 * PS, 60 * PS],
    "load": [2 * FF, 8 * FF, 20 * FF],
    "constraint": [30 * PS],
}
DEFAULT_SLEW = 30 * PS
DEFAULT_LOAD = 8 * FF
LOAD_ENDS = (GRID["load"][0], GRID["load"][-1])
SEARCH_STEPS = 6


@dataclass
class Edge:
    """One measured output edge of a delay run, and the edge of the related pin that causes it."""
    output: str
    rising: bool
    at: float
    input_rising: bool = True


@dataclass
class Group:
    """Delay runs of one related pin over the slews and loads.

    Each side state is one set of drives with the same measured edges; each table entry takes the slowest. An
    output has settled settle after the input edge, and an edge's energy is taken over window around it.
    """
    cell: str
    related: str
    sides: dict
    edges: list
    stop: float
    arcs: dict
    settle: float = 250 * PS
    window: tuple = (-50 * PS, 300 * PS)


@dataclass
class Search:
    """A constraint or pulse width: the least offset at which the cell works.

    The cell works when Q - QN ends with the sign of expect and, from stand_from on, when it is set, neither output
    crosses the middle of its levels. Q and QN carry load; clock names the clock that the stimulus runs.
    """
    cell: str
    pin: str
    related: str
    kind: str
    edge: str
    stimulus: object
    low: float
    high: float
    stop: float
    expect: int
    stand_from: float = None
    load: float = DEFAULT_LOAD
    clock: str = "rest"


def flop_clear(ck, d):
    """The flop takes 1, then CK and D move to the side state before R rises at 1.0 ns."""
    events = [(0.45 * NS, 1)] + ([] if ck else [(0.75 * NS, 0)])
    return {"R": (1, [(0.2 * NS, 0), (1.0 * NS, 1)]), "D": (1, [] if d else [(0.85 * NS, 0)]), "CK": (0, events)}


# DELAY RUNS
# Every run starts from a defined state: the latch transparent, the flop in reset. The latch's D moves 1.7 ns
# before the CK edge that it measures, because its CK to Q delay grows for about 2 ns after D has moved (0.25 ns
# gives 1.9 ps less at ss).
GROUPS = {
    "CMLLAT_X1": [
        Group("CMLLAT_X1", "CK",
              {"": {"CK": (1, [(0.2 * NS, 0), (2.0 * NS, 1), (2.3 * NS, 0), (4.1 * NS, 1)]),
                    "D": (0, [(0.3 * NS, 1), (2.4 * NS, 0)])}},
              [Edge("Q", True, 2.0 * NS), Edge("QN", False, 2.0 * NS),
               Edge("Q", False, 4.1 * NS), Edge("QN", True, 4.1 * NS)],
              4.45 * NS,
              {"Q": ("rising_edge", "non_unate"), "QN": ("rising_edge", "non_unate")}),
        Group("CMLLAT_X1", "D",
              {"": {"CK": (1, []), "D": (0, [(0.4 * NS, 1), (0.9 * NS, 0)])}},
              [Edge("Q", True, 0.4 * NS), Edge("QN", False, 0.4 * NS),
               Edge("Q", False, 0.9 * NS, False), Edge("QN", True, 0.9 * NS, False)],
              1.3 * NS,
              {"Q": ("combinational", "positive_unate"), "QN": ("combinational", "negative_unate")}),
    ],
    "CMLDFFR_X1": [
        Group("CMLDFFR_X1", "CK",
              {"": {"R": (1, [(0.2 * NS, 0)]), "D": (1, [(1.0 * NS, 0), (1.5 * NS, 1)]),
                    "CK": (0, [(0.55 * NS, 1), (0.85 * NS, 0), (1.3 * NS, 1)])}},
              [Edge("Q", True, 0.55 * NS), Edge("QN", False, 0.55 * NS),
               Edge("Q", False, 1.3 * NS), Edge("QN", True, 1.3 * NS)],
              1.7 * NS,
              {"Q": ("rising_edge", "non_unate"), "QN": ("rising_edge", "non_unate")}),
        Group("CMLDFFR_X1", "R",
              {f"CK={ck} D={d}": flop_clear(ck, d) for ck in (0, 1) for d in (0, 1)},
              [Edge("Q", False, 1.0 * NS), Edge("QN", True, 1.0 * NS)],
              1.4 * NS,
              {"Q": ("clear", "negative_unate"), "QN": ("preset", "positive_unate")}),
    ],
    # Y settles about 0.7 ns after A at ss with 20 fF, through the CMOS stage.
    "CML2CMOS_X1": [
        Group("CML2CMOS_X1", "A",
              {"": {"A": (0, [(0.4 * NS, 1), (2.4 * NS, 0)])}},
              [Edge("Y", True, 0.4 * NS), Edge("Y", False, 2.4 * NS, False)],
              4.0 * NS,
              {"Y": ("combinational", "positive_unate")},
              settle=1.2 * NS, window=(-50 * PS, 1.5 * NS)),
    ],
}

# Pins of each cell, with its storage group, function and the rail of each output; outputs not named are on VCC.
CELLS = {
    "CMLLAT_X1": {
        "inputs": ["D", "DN", "CK", "CKN"],
        "clock": "CK",
        "storage": ['latch ("IQ", "IQN") {', '  enable : "CK";', '  data_in : "D";', "}"],
        "function": {"Q": "IQ", "QN": "IQN"},
    },
    "CMLDFFR_X1": {
        "inputs": ["D", "DN", "CK", "CKN", "R", "RN"],
        "clock": "CK",
        "storage": ['ff ("IQ", "IQN") {', '  next_state : "D";', '  clocked_on : "CK";', '  clear : "R";', "}"],
        "function": {"Q": "IQ", "QN": "IQN"},
    },
    # Under KLU the transient of CML2CMOS_X1 takes steps of about 1.4 ps through its settled states, 50 times
    # slower than the default solver, so it runs without KLU.
    "CML2CMOS_X1": {
        "inputs": ["A", "AN"],
        "clock": None,
        "storage": [],
        "function": {"Y": "A"},
        "rails": {"Y": "VDD"},
        "klu": False,
    },
}


# CONSTRAINT STIMULI
def running_clock(judged, rising, high, low, begin):
    """Start value and events of a clock that runs from begin with phases high and low, its last edge at judged.

    A rise follows a low phase and a fall a high phase; the clock stays put after judged.
    """
    if high <= 0 or low <= 0:
        raise ValueError(f"clock phases {high / PS:.1f} and {low / PS:.1f} ps")
    if judged < begin:
        raise ValueError("the judged edge comes before the clock starts")
    events = []
    at, value = judged, int(rising)
    while at >= begin:
        events.append((at, value))
        at -= low if value else high
        value = 1 - value
    events.reverse()
    return 1 - events[0][1], events


def flop_setup(value):
    """D moves to value an offset before the rising CK edge at 0.8 ns; the edge at 0.3 ns took the other value."""
    old = 1 - value
    return lambda offset: {"R": (1, [(0.1 * NS, 0)]), "D": (old, [(0.8 * NS - offset, value)]),
                           "CK": (0, [(0.3 * NS, 1), (0.55 * NS, 0), (0.8 * NS, 1)])}


def flop_hold(value):
    """The rising CK edge at 0.8 ns takes the value that Q already holds; D moves to value an offset after it."""
    old = 1 - value
    return lambda offset: {"R": (1, [(0.1 * NS, 0)]), "D": (old, [(0.8 * NS + offset, value)]),
                           "CK": (0, [(0.3 * NS, 1), (0.55 * NS, 0), (0.8 * NS, 1)])}


def latch_setup(value):
    """D moves to value an offset before CK falls at 0.8 ns."""
    return lambda offset: {"D": (1 - value, [(0.8 * NS - offset, value)]), "CK": (1, [(0.8 * NS, 0)])}


def latch_hold(value):
    """CK falls at 0.8 ns on the value that Q already holds; D moves to value an offset after it."""
    return lambda offset: {"D": (1 - value, [(0.8 * NS + offset, value)]), "CK": (1, [(0.8 * NS, 0)])}


def setup_and_hold(cell, clock_edge, setup, hold, stop, stand_from, clock="rest"):
    """Setup and hold of D against CK for a rising and a falling D, at both ends of the load range; a hold keeps Q at
    the value D leaves."""
    found = []
    for load in LOAD_ENDS:
        found += [
            Search(cell, "D", "CK", f"setup_{clock_edge}", "rise", setup(1), -40 * PS, 80 * PS, stop, 1, None, load,
                   clock),
            Search(cell, "D", "CK", f"setup_{clock_edge}", "fall", setup(0), -40 * PS, 80 * PS, stop, -1, None, load,
                   clock),
            Search(cell, "D", "CK", f"hold_{clock_edge}", "rise", hold(1), -60 * PS, 60 * PS, stop, -1, stand_from,
                   load, clock),
            Search(cell, "D", "CK", f"hold_{clock_edge}", "fall", hold(0), -60 * PS, 60 * PS, stop, 1, stand_from,
                   load, clock)]
    return found


# RUNNING CLOCK
# Setup and hold are also searched at the last edge, at 0.8 ns, of a clock that runs from 0.2 ns at the least pulse
# widths that this characterisation finds for CK; a cell with no least low width runs both phases at its least high
# width. Each table takes the worst of the clock at rest and running, at 2 and 20 fF. The flop leaves reset at
# 0.1 ns. A hold keeps Q from half the last phase before the judged edge on.
RUNNING = {"CMLLAT_X1": {"edge": "falling", "stop": 1.1 * NS, "drives": {}},
           "CMLDFFR_X1": {"edge": "rising", "stop": 1.15 * NS, "drives": {"R": (1, [(0.1 * NS, 0)])}}}
RUNNING_FROM = 0.2 * NS
JUDGED = 0.8 * NS


def running_searches(cell, widths):
    """Setup and hold searches of a cell at the last edge of a running clock; widths are CK's least pulse widths by
    phase."""
    if cell not in RUNNING:
        return []
    spec = RUNNING[cell]
    if "high" not in widths:
        raise ValueError(f"{cell}: no least CK high width for its running clock")
    high = widths["high"]
    low = widths.get("low", high)
    rising = spec["edge"] == "rising"
    start, events = running_clock(JUDGED, rising, high, low, RUNNING_FROM)

    def moving(sense):
        return lambda value: lambda offset: {**spec["drives"], "D": (1 - value, [(JUDGED + sense * offset, value)]),
                                             "CK": (start, events)}

    last = low if rising else high
    return setup_and_hold(cell, spec["edge"], moving(-1), moving(1), spec["stop"], JUDGED - last / 2, "running")


SEARCHES = {
    "CMLLAT_X1": [
        *setup_and_hold("CMLLAT_X1", "falling", latch_setup, latch_hold, 1.1 * NS, 0.5 * NS),
        Search("CMLLAT_X1", "CK", "CK", "pulse", "high",
               lambda width: {"D": (0, [(0.4 * NS, 1)]),
                              "CK": (1, [(0.3 * NS, 0), (0.6 * NS, 1), (0.6 * NS + width, 0)])},
               5 * PS, 120 * PS, 1.1 * NS, 1),
    ],
    "CMLDFFR_X1": [
        *setup_and_hold("CMLDFFR_X1", "rising", flop_setup, flop_hold, 1.15 * NS, 0.65 * NS),
        Search("CMLDFFR_X1", "R", "CK", "recovery_rising", "fall",
               lambda offset: {"R": (1, [(0.6 * NS - offset, 0)]), "D": (1, []), "CK": (0, [(0.6 * NS, 1)])},
               -60 * PS, 120 * PS, 0.95 * NS, 1),
        Search("CMLDFFR_X1", "R", "CK", "removal_rising", "fall",
               lambda offset: {"R": (1, [(0.6 * NS + offset, 0)]), "D": (1, []), "CK": (0, [(0.6 * NS, 1)])},
               -120 * PS, 120 * PS, 0.95 * NS, -1, 0.3 * NS),
        Search("CMLDFFR_X1", "CK", "CK", "pulse", "high",
               lambda width: {"R": (1, [(0.1 * NS, 0)]), "D": (1, []),
                              "CK": (0, [(0.5 * NS, 1), (0.5 * NS + width, 0)])},
               5 * PS, 120 * PS, 1.0 * NS, 1),
        Search("CMLDFFR_X1", "CK", "CK", "pulse", "low",
               lambda width: {"R": (1, [(0.1 * NS, 0)]), "D": (0, [(0.2 * NS, 1)]),
                              "CK": (1, [(0.5 * NS, 0), (0.5 * NS + width, 1)])},
               5 * PS, 120 * PS, 1.0 * NS, 1),
        Search("CMLDFFR_X1", "R", "R", "pulse", "high",
               lambda width: {"R": (1, [(0.1 * NS, 0), (0.8 * NS, 1), (0.8 * NS + width, 0)]), "D": (1, []),
                              "CK": (0, [(0.3 * NS, 1), (0.55 * NS, 0)])},
               5 * PS, 160 * PS, 1.3 * NS, -1),
    ],
    "CML2CMOS_X1": [],
}

# LEAKAGE STATES
# Each run ends in its state; the power is read over its last 50 ps.
LEAKAGE = {
    "CMLLAT_X1": {"CK & D": {"D": (1, []), "CK": (1, [])},
                  "CK & !D": {"D": (0, []), "CK": (1, [])},
                  "!CK & !D": {"D": (0, []), "CK": (1, [(0.2 * NS, 0)])}},
    "CMLDFFR_X1": {"R & !CK & !D": {"R": (1, []), "D": (0, []), "CK": (0, [])},
                   "!R & CK & D": {"R": (1, [(0.1 * NS, 0)]), "D": (1, []), "CK": (0, [(0.3 * NS, 1)])},
                   "!R & !CK & !D": {"R": (1, [(0.1 * NS, 0)]), "D": (1, [(0.2 * NS, 0)]), "CK": (0, [])}},
    "CML2CMOS_X1": {"A": {"A": (1, [])}, "!A": {"A": (0, [])}},
}
LEAKAGE_STOP = 0.6 * NS
