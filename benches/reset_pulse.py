import sys
from pathlib import Path

from benches import command
from benches.clocked import SLEW, margin, tolerance
from benches.command import BenchError
from char import sim
from char.characterise import LEAST_SWING, judge
from char.deck import transient
from char.measure import value_at
from char.plan import FF, NS, PS, Search

# STIMULUS
# R is released at 0.2 ns with D high and CK rises at 0.5 ns, so Q is 1; CK falls at 0.75 ns and D at 0.85 ns where
# the state asks for it. An R pulse, measured at 50 %, starts at 1.0 ns and Q must end low.
CELL = "CMLDFFR_X1"
RELEASE = 0.2 * NS
CK_RISE = 0.5 * NS
CK_FALL = 0.75 * NS
D_FALL = 0.85 * NS
PULSE = 1.0 * NS
STOP = 1.4 * NS
LOAD = 8 * FF
STATES = [(ck, d) for ck in (1, 0) for d in (1, 0)]


def least_pulse(liberty, cell=CELL):
    """min_pulse_width_high of R in seconds, from one Liberty file."""
    pins = [pin for pin in command.liberty_cell(liberty, cell).find("pin") if pin.args[0] == "R"]
    if not pins or "min_pulse_width_high" not in pins[0].attributes:
        raise BenchError(f"{liberty}: {cell} has no min_pulse_width_high on R")
    try:
        return float(pins[0].attributes["min_pulse_width_high"]) * NS
    except ValueError as error:
        raise BenchError(f"{liberty}: {error}") from None


def stimulus(ck, d, width):
    """Drives of one state: Q at 1 with CK and D at the state's values when the R pulse comes."""
    return {"R": (1, [(RELEASE, 0), (PULSE, 1), (PULSE + width, 0)]),
            "D": (1, [] if d else [(D_FALL, 0)]),
            "CK": (0, [(CK_RISE, 1)] + ([] if ck else [(CK_FALL, 0)]))}


def run_state(setup, corner, includes, ck, d, width, folder):
    """Whether the pulse resets the flop, and Q - QN at the end on the low side; Q must be 1 before the pulse."""
    drives = stimulus(ck, d, width)
    instance = {"drives": drives, "slews": {pin: SLEW for pin in drives}, "loads": {"Q": LOAD, "QN": LOAD}}
    deck = transient(setup, corner, [instance], STOP, ["v(q_0)", "v(qn_0)"], includes=includes)
    waves = sim.run(deck, folder, ["q", "qn"])
    before = value_at(waves["time"], waves["q"] - waves["qn"], PULSE - SLEW)
    if before < LEAST_SWING:
        raise BenchError(f"CK={ck} D={d}: Q - QN is {before:+.4f} V before the pulse, not 1")
    low, high = setup.swing("Q", corner.vdd)
    search = Search(CELL, "R", "R", "pulse", "high", None, 0, 0, STOP, -1)
    return judge(waves, search, (low + high) / 2), margin(waves, search)


def figures(results):
    """Pass flag and least margin over the states; results are (ck, d, works, margin)."""
    if len(results) != len(STATES):
        raise BenchError(f"{len(results)} of {len(STATES)} states were run")
    return {"pulse_ok": int(all(works for _, _, works, _ in results)),
            "pulse_margin_v": min(value for _, _, _, value in results)}


def run(folder, netlist, header, corner_name, vdd):
    bench = command.signoff_bench(netlist, header, corner_name, vdd, [CELL])
    liberty = least_pulse(bench.liberty)
    width = liberty + tolerance(liberty)
    results = []
    for ck, d in STATES:
        works, value = run_state(bench.setup, bench.corner, bench.includes, ck, d, width,
                                 Path(folder) / f"ck{ck}_d{d}")
        results.append((ck, d, works, value))
    return liberty, width, results


def report(liberty, width, results):
    """Figures and one line for each state; Q - QN as simulated."""
    lines = [f"{CELL} R pulse, CK={ck} D={d}, {LOAD / FF:.0f} fF: Liberty {liberty / PS:.3f} ps, pulse "
             f"{width / PS:.3f} ps, Q - QN {-value:+.4f} V, {'works' if works else 'miss'}"
             for ck, d, works, value in results]
    return figures(results), lines


def main():
    return command.main("reset_pulse", lambda *args: report(*run(*args)))


if __name__ == "__main__":
    sys.exit(main())
