import sys
from dataclasses import dataclass
from pathlib import Path

from benches import command
from benches.command import BenchError
from char.libparse import LibertyError
from char.plan import CLOCKED, FF, JUDGED, NS, PS, Search, rising, running_clock
from char.specify import checks

# STIMULUS
# A 10 GHz clock with 30 ps edges (20 to 80 %) runs from 0.3 ns; its edge at 0.8 ns is judged and it stays put after
# it. D holds its old value over the earlier edges and moves at the Liberty's setup or hold plus the tolerance; for
# recovery and removal R is released at the Liberty value plus the tolerance, with D high.
PHASE = 50 * PS
BEGIN = 0.3 * NS
STOP = 1.15 * NS
LOADS = [2 * FF, 8 * FF, 20 * FF]
SHARE = 0.05
LEAST_TOLERANCE = 2 * PS

# Constrained pin, the moves of its edge (before or after the judged edge) and whether the case ends at the new value.
KINDS = {"setup": ("D", -1, True), "hold": ("D", 1, False), "recovery": ("R", -1, True), "removal": ("R", 1, False)}
DATA = {1: "posedge", 0: "negedge"}

# Kinds of each cell; its judged edge and the drives before its clock starts (the flop's release from reset, except in
# its recovery and removal cases) are those of the characteriser.
KINDS_OF = {"CMLLAT_X1": ("setup", "hold"), "CMLDFFR_X1": ("setup", "hold", "recovery", "removal")}


@dataclass
class Case:
    kind: str
    value: int
    load: float
    offset: float


def tolerance(value):
    """The re-simulation tolerance of a constraint: 5 % of it or 2 ps, whichever is larger."""
    return max(SHARE * abs(value), LEAST_TOLERANCE)


def constraints(liberty, cell):
    """Constraints against CK by kind and value of the constrained pin (R only falls), in seconds, from one Liberty
    file."""
    try:
        table = checks(command.liberty_cell(liberty, cell))
    except LibertyError as error:
        raise BenchError(f"{liberty}: {error}") from None
    values = {}
    edge = DATA[int(rising(cell))]
    for kind in KINDS_OF[cell]:
        pin = KINDS[kind][0]
        for value in (1, 0) if pin == "D" else (0,):
            limits = table.get((pin, "CK", edge, DATA[value]), {})
            if kind not in limits:
                raise BenchError(f"{liberty}: {cell} has no {kind} of {pin} {DATA[value]} against CK")
            values[(kind, value)] = limits[kind] * NS
    return values


def cases(values):
    """Every kind, value and load, with the pin moving at the Liberty value plus the tolerance."""
    return [Case(kind, value, load, limit + tolerance(limit)) for (kind, value), limit in values.items()
            for load in LOADS]


def stimulus(cell, case):
    """Drives of one case; a setup or recovery moves its pin before the judged edge, a hold or removal after it."""
    start, events = running_clock(JUDGED, rising(cell), PHASE, PHASE, BEGIN)
    pin, sense, _ = KINDS[case.kind]
    moves = JUDGED + sense * case.offset
    if pin == "R":
        return {"R": (1, [(moves, 0)]), "D": (1, []), "CK": (start, events)}
    return {**CLOCKED[cell]["drives"], "D": (1 - case.value, [(moves, case.value)]), "CK": (start, events)}


def search_of(cell, case):
    """The judgement of one case: a setup ends at the new D and a recovery at D, high; a hold keeps the old value
    and a removal the reset from half a phase before the judged edge on."""
    pin, _, takes = KINDS[case.kind]
    new = case.value if pin == "D" else 1
    old = 1 - case.value if pin == "D" else 0
    if takes:
        return Search(cell, pin, "CK", case.kind, "", None, 0, 0, STOP, 1 if new else -1)
    return Search(cell, pin, "CK", case.kind, "", None, 0, 0, STOP, 1 if old else -1, JUDGED - PHASE / 2)


def figures(cell, results):
    """Pass flags and least margins by kind; results are (case, works, margin)."""
    found = {}
    for kind in KINDS_OF[cell]:
        mine = [(works, value) for case, works, value in results if case.kind == kind]
        if not mine:
            raise BenchError(f"no {kind} case was run")
        found[f"{kind}_ok"] = int(all(works for works, _ in mine))
        found[f"{kind}_margin_v"] = min(value for _, value in mine)
    return found


def run(folder, netlist, header, corner_name, vdd):
    bench = command.signoff_bench(netlist, header, corner_name, vdd, KINDS_OF)
    values = constraints(bench.liberty, bench.cell)
    results = []
    for number, case in enumerate(cases(values)):
        works, value, _ = command.judged(bench, stimulus(bench.cell, case), search_of(bench.cell, case), case.load,
                                         Path(folder) / f"case{number}")
        results.append((case, works, value))
    return bench.cell, values, results


def report(cell, values, results):
    """Figures and one line for each case; Q - QN as simulated."""
    lines = []
    for case, works, value in results:
        liberty = values[(case.kind, case.value)]
        pin = KINDS[case.kind][0]
        difference = value * search_of(cell, case).expect
        lines.append(f"{cell} {case.kind} {pin} {'rise' if case.value else 'fall'}, {case.load / FF:.0f} fF: Liberty "
                     f"{liberty / PS:.3f} ps, {pin} at {case.offset / PS:.3f} ps, Q - QN {difference:+.4f} V, "
                     f"{'works' if works else 'miss'}")
    return figures(cell, results), lines


def main():
    return command.main("clocked", lambda *args: report(*run(*args)))


if __name__ == "__main__":
    sys.exit(main())
