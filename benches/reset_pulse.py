import sys
from pathlib import Path

from benches import command
from benches.clocked import tolerance
from benches.command import BenchError
from char.characterise import LEAST_SWING
from char.measure import value_at
from char.plan import CLEAR_AT, DEFAULT_SLEW, FF, NS, PS, SEARCHES

# STIMULUS
# The characteriser's R pulse searches, one for each CK and D state, run at the Liberty width plus and less the
# tolerance: the flop takes 1, CK and D move to the state, and R pulses from CLEAR_AT.
CELL = "CMLDFFR_X1"
PULSES = [search for search in SEARCHES[CELL] if search.kind == "pulse" and search.pin == "R"]


def least_pulse(liberty, cell=CELL):
    """min_pulse_width_high of R in seconds, from one Liberty file."""
    pins = [pin for pin in command.liberty_cell(liberty, cell).find("pin") if pin.args[0] == "R"]
    if not pins or "min_pulse_width_high" not in pins[0].attributes:
        raise BenchError(f"{liberty}: {cell} has no min_pulse_width_high on R")
    try:
        return float(pins[0].attributes["min_pulse_width_high"]) * NS
    except ValueError as error:
        raise BenchError(f"{liberty}: {error}") from None


def run_state(bench, search, width, folder):
    """Whether the pulse resets the flop, and Q - QN at the end on the low side; Q must be 1 before the pulse."""
    works, value, waves = command.judged(bench, search.stimulus(width), search, search.load, folder)
    before = value_at(waves["time"], waves["q"] - waves["qn"], CLEAR_AT - DEFAULT_SLEW)
    if before < LEAST_SWING:
        raise BenchError(f"{search.state}: Q - QN is {before:+.4f} V before the pulse, not 1")
    return works, value


def figures(longer, shorter):
    """Pass flags and least margin; results are (search, works, margin) at the Liberty width plus the tolerance
    (longer) and less it (shorter). The width holds when every longer pulse resets the flop and one shorter pulse
    leaves Q at 1 in some state."""
    for name, results in (("longer", longer), ("shorter", shorter)):
        if len(results) != len(PULSES):
            raise BenchError(f"{len(results)} of {len(PULSES)} states were run with the {name} pulse")
    return {"pulse_ok": int(all(works for _, works, _ in longer)),
            "pulse_margin_v": min(value for _, _, value in longer),
            "short_ok": int(not all(works for _, works, _ in shorter))}


def run(folder, netlist, header, corner_name, vdd):
    bench = command.signoff_bench(netlist, header, corner_name, vdd, [CELL])
    liberty = least_pulse(bench.liberty)
    widths = {"longer": liberty + tolerance(liberty), "shorter": liberty - tolerance(liberty)}
    results = {name: [(search, *run_state(bench, search, width, Path(folder) / f"{name}_{search.state}"))
                      for search in PULSES]
               for name, width in widths.items()}
    return liberty, widths, results


def report(liberty, widths, results):
    """Figures and one line for each run; Q - QN as simulated."""
    lines = [f"{CELL} R pulse, {search.state}, {search.load / FF:.0f} fF: Liberty {liberty / PS:.3f} ps, pulse "
             f"{widths[name] / PS:.3f} ps, Q - QN {-value:+.4f} V, {'resets' if works else 'stays at 1'}"
             for name in widths for search, works, value in results[name]]
    return figures(results["longer"], results["shorter"]), lines


def main():
    return command.main("reset_pulse", lambda *args: report(*run(*args)))


if __name__ == "__main__":
    sys.exit(main())
