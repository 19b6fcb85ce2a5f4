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
    crosses the middle of its levels. Q and QN carry load; clock names the clock that the stimulus runs, and state the
    side state of a search that is run in several.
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
    state: str = ""


CLEAR_AT = 1.0 * NS


def flop_clear(ck, d, width=None):
    """The flop takes 1, then CK and D move to the side state before R rises at CLEAR_AT; given a width, R falls again
    after it."""
    events = [(0.45 * NS, 1)] + ([] if ck else [(0.75 * NS, 0)])
    reset = [(0.2 * NS, 0), (CLEAR_AT, 1)] + ([] if width is None else [(CLEAR_AT + width, 0)])
    return {"R": (1, reset), "D": (1, [] if d else [(0.85 * NS, 0)]), "CK": (0, events)}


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
              [Edge("Q", False, CLEAR_AT), Edge("QN", True, CLEAR_AT)],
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


# D AGAINST CK
# Setup and hold of D are judged at a CK edge at 0.8 ns. At rest the latch's CK is high from the operating point and
# the flop's CK took the other value at 0.3 ns. The running clock starts at 0.2 ns at the least pulse widths that this
# characterisation finds for CK; a cell with no least low width runs both phases at its least high width. Each table
# takes the worst of the two clocks at 2 and 20 fF. The flop leaves reset at 0.1 ns. A hold keeps Q from stand_from
# at rest, and from half the last phase before the judged edge in the running clock.
JUDGED = 0.8 * NS
RUNNING_FROM = 0.2 * NS
CLOCKED = {
    "CMLLAT_X1": {"edge": "falling", "stop": 1.1 * NS, "drives": {}, "rest": (1, [(JUDGED, 0)]),
                  "stand_from": 0.5 * NS},
    "CMLDFFR_X1": {"edge": "rising", "stop": 1.15 * NS, "drives": {"R": (1, [(0.1 * NS, 0)])},
                   "rest": (0, [(0.3 * NS, 1), (0.55 * NS, 0), (JUDGED, 1)]), "stand_from": 0.65 * NS},
}


def rising(cell):
    """Whether the cell's judged CK edge rises."""
    return CLOCKED[cell]["edge"] == "rising"


def moving_d(cell, clock, sense):
    """Stimuli by D value: D leaves the other value an offset before (sense -1) or after (+1) the judged edge."""
    drives = CLOCKED[cell]["drives"]
    return lambda value: lambda offset: {**drives, "D": (1 - value, [(JUDGED + sense * offset, value)]),
                                         "CK": clock}


def setup_and_hold(cell, clock, stand_from, name):
    """Setup and hold of D against the judged edge of clock for a rising and a falling D, at both ends of the load
    range; a hold keeps Q at the value D leaves."""
    spec = CLOCKED[cell]
    setup, hold = moving_d(cell, clock, -1), moving_d(cell, clock, 1)
    found = []
    for load in LOAD_ENDS:
        for edge, value in (("rise", 1), ("fall", 0)):
            expect = 1 if value else -1
            found += [Search(cell, "D", "CK", f"setup_{spec['edge']}", edge, setup(value), -40 * PS, 80 * PS,
                             spec["stop"], expect, load=load, clock=name),
                      Search(cell, "D", "CK", f"hold_{spec['edge']}", edge, hold(value), -60 * PS, 60 * PS,
                             spec["stop"], -expect, stand_from, load, name)]
    return found


def rest_searches(cell):
    return setup_and_hold(cell, CLOCKED[cell]["rest"], CLOCKED[cell]["stand_from"], "rest")


def running_searches(cell, widths):
    """Setup and hold searches of a cell at the last edge of a running clock; widths are CK's least pulse widths by
    phase."""
    if cell not in CLOCKED:
        return []
    if "high" not in widths:
        raise ValueError(f"{cell}: no least CK high width for its running clock")
    high = widths["high"]
    low = widths.get("low", high)
    clock = running_clock(JUDGED, rising(cell), high, low, RUNNING_FROM)
    return setup_and_hold(cell, clock, JUDGED - (low if rising(cell) else high) / 2, "running")


SEARCHES = {
    "CMLLAT_X1": [
        *rest_searches("CMLLAT_X1"),
        Search("CMLLAT_X1", "CK", "CK", "pulse", "high",
               lambda width: {"D": (0, [(0.4 * NS, 1)]),
                              "CK": (1, [(0.3 * NS, 0), (0.6 * NS, 1), (0.6 * NS + width, 0)])},
               5 * PS, 120 * PS, 1.1 * NS, 1),
    ],
    "CMLDFFR_X1": [
        *rest_searches("CMLDFFR_X1"),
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
        # R pulse in the four side states of the reset arcs
        *(Search("CMLDFFR_X1", "R", "R", "pulse", "high", lambda width, ck=ck, d=d: flop_clear(ck, d, width),
                 5 * PS, 160 * PS, 1.5 * NS, -1, state=f"ck{ck}_d{d}") for ck in (0, 1) for d in (0, 1)),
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
