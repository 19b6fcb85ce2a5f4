import itertools
from pathlib import Path

from char import measure, sim
from char.deck import INPUT_THRESHOLD, OUTPUT_THRESHOLD, SLEW_LOWER, SLEW_UPPER, transient
from char.plan import DEFAULT_LOAD, DEFAULT_SLEW, GRID, LEAKAGE_STOP, PS, SEARCH_STEPS

SETTLE = 250 * PS
BEFORE = 40 * PS
ENERGY_WINDOW = (-50 * PS, 300 * PS)
QUIET = 100 * PS
LEAST_SWING = 0.1


def vector(name):
    return name.replace("(", "_").replace(")", "")


def probes(setup, outputs, drives, related):
    names = [f"v({pin}_0)" for pin in outputs] + [f"v({related}_0)", "i(vsup_0)"]
    for pin, (start, events) in drives.items():
        if events:
            names.append(f"i(vin_{pin}_0)")
            if pin in setup.pairs:
                names.append(f"i(vin_{setup.pairs[pin]}_0)")
    return names


def output_edge(time, wave, edge):
    """Threshold time and transition of one output edge, on its settled levels before and after."""
    before = measure.value_at(time, wave, edge.at - BEFORE)
    after = measure.value_at(time, wave, edge.at + SETTLE)
    low, high = (before, after) if edge.rising else (after, before)
    if high - low < LEAST_SWING:
        raise measure.MeasureError(f"{edge.output} moves {1000 * (high - low):.0f} mV at {edge.at / PS:.0f} ps")
    return measure.edge(time, wave, low, high, edge.rising, edge.at - BEFORE, OUTPUT_THRESHOLD, SLEW_LOWER,
                        SLEW_UPPER, edge.at + SETTLE)


def measure_edges(waves, edges, related, low, high):
    """Delay, transition and supply charge of each edge of one run."""
    time = waves["time"]
    level = low + INPUT_THRESHOLD * (high - low)
    found = []
    for edge in edges:
        start = measure.crossing(time, waves[f"v_{related}_0"], level, edge.input_rising, edge.at - 100 * PS,
                                 edge.at + 100 * PS)
        middle, transition = output_edge(time, waves[f"v_{edge.output}_0"], edge)
        supply = measure.integral(time, waves["i_vsup_0"], edge.at + ENERGY_WINDOW[0], edge.at + ENERGY_WINDOW[1])
        found.append({"delay": middle - start, "transition": transition, "supply_charge": supply})
    return found


def capacitances(setup, drives, waves):
    """Charge into each driven pin and its complement over their edges, over the swing.

    Rising and falling edges are taken in equal numbers, so that the base current cancels. A pin with no edge of
    either sense in the run is left out.
    """
    time = waves["time"]
    found = {}
    for true, (start, events) in drives.items():
        low, high = setup.swing(true, 0.0)
        for pin in [true] + ([setup.pairs[true]] if true in setup.pairs else []):
            if f"i_vin_{pin}_0" not in waves:
                continue
            value = start
            charges = {True: [], False: []}
            for at, new in sorted(events):
                if new == value:
                    continue
                rising = (new == 1) == (pin == true)
                charges[rising].append(-measure.integral(time, waves[f"i_vin_{pin}_0"], at - 100 * PS, at + 100 * PS))
                value = new
            count = min(len(charges[True]), len(charges[False]))
            if count:
                rise = sum(charges[True][:count]) / count
                fall = sum(charges[False][:count]) / count
                found[pin] = (rise - fall) / (2 * (high - low))
    return found


def delay_run(setup, corner, group, side, slew, load, folder):
    """One side state of a delay group at one slew and load."""
    drives = group.sides[side]
    slews = {pin: DEFAULT_SLEW for pin in drives}
    slews[group.related] = slew
    outputs = sorted({edge.output for edge in group.edges})
    instance = {"drives": drives, "slews": slews, "loads": {pin: load for pin in outputs}}
    names = probes(setup, outputs, drives, group.related)
    waves = sim.run(transient(setup, corner, [instance], group.stop, names), folder, [vector(name) for name in names])
    low, high = setup.swing(group.related, corner.vdd)
    first = group.edges[0].at
    quiet = measure.integral(waves["time"], waves["i_vsup_0"], first - QUIET - 50 * PS, first - 50 * PS)
    return {"side": side, "edges": measure_edges(waves, group.edges, group.related, low, high),
            "static_current": quiet / QUIET, "capacitance": capacitances(setup, drives, waves)}


def slowest(runs, number):
    """The run whose edge number is slowest; its transition goes with it."""
    if not runs:
        raise measure.MeasureError("no side state was run")
    delays = [run["edges"][number]["delay"] for run in runs]
    return runs[delays.index(measure.worst(delays))]


def energy(run, number, group, load, vdd):
    """Supply energy of one edge above the static current, less C VCC^2 for each loaded output that rises."""
    window = ENERGY_WINDOW[1] - ENERGY_WINDOW[0]
    edge = group.edges[number]
    beyond = vdd * (run["edges"][number]["supply_charge"] - run["static_current"] * window)
    rising = [other for other in group.edges if other.at == edge.at and other.rising]
    return beyond - len(rising) * load * vdd ** 2


def bounded(name, rows, low, high):
    """A table whose every entry lies in (low, high]; one outside is an error."""
    for row in rows:
        for value in row:
            if not low < value <= high:
                raise measure.MeasureError(f"{name}: {value / PS:.2f} ps lies outside {low / PS:.0f} to {high / PS:.0f} ps")
    return rows


def delay_group(pool, setup, corner, group, workdir):
    """Futures of every side state, slew and load of one group."""
    jobs = {}
    for (row, slew), (column, load) in itertools.product(enumerate(GRID["slew"]), enumerate(GRID["load"])):
        for number, side in enumerate(group.sides):
            folder = Path(workdir) / corner.name / setup.name / f"{group.related}_s{row}_l{column}_{number}"
            jobs.setdefault((row, column), []).append(
                pool.submit(delay_run, setup, corner, group, side, slew, load, folder))
    return jobs


def tables(group, results, vdd):
    """Delay, transition and energy tables of one group, per output pin; results maps (row, column) to runs."""
    rows, columns = len(GRID["slew"]), len(GRID["load"])
    arcs = {}
    energies = {}
    for number, edge in enumerate(group.edges):
        kind = "rise" if edge.rising else "fall"
        kind_type, sense = group.arcs[edge.output]
        arc = arcs.setdefault(edge.output, {"related": group.related, "type": kind_type, "sense": sense})
        if f"cell_{kind}" in arc:
            raise measure.MeasureError(f"{edge.output} has two {kind} edges from {group.related}")
        picked = {key: slowest(runs, number) for key, runs in results.items()}
        name = f"{group.cell} {group.related} to {edge.output}"
        arc[f"cell_{kind}"] = bounded(f"{name} cell_{kind}",
                                      [[picked[(row, column)]["edges"][number]["delay"] for column in range(columns)]
                                       for row in range(rows)], 0, SETTLE)
        arc[f"{kind}_transition"] = bounded(f"{name} {kind}_transition",
                                            [[picked[(row, column)]["edges"][number]["transition"]
                                              for column in range(columns)] for row in range(rows)], 0, SETTLE)
        entry = energies.setdefault(edge.output, {"related": group.related})
        entry[kind] = [[energy(picked[(row, column)], number, group, GRID["load"][column], vdd)
                        for column in range(columns)] for row in range(rows)]
    for entry in energies.values():
        for kind in ("rise", "fall"):
            entry.setdefault(kind, [[0.0] * columns for _ in range(rows)])
    return arcs, energies


def held(drives):
    """A cell instance with every edge at the default slew and the default load on Q and QN."""
    return {"drives": drives, "slews": {pin: DEFAULT_SLEW for pin in drives},
            "loads": {"Q": DEFAULT_LOAD, "QN": DEFAULT_LOAD}}


def run_state(setup, corner, drives, stop, folder):
    """Q and QN of a run from the given drives."""
    return sim.run(transient(setup, corner, [held(drives)], stop, ["v(q_0)", "v(qn_0)"]), folder, ["q", "qn"])


def judge(waves, search, middle):
    """Whether a search run works: Q - QN ends with the expected sign, and standing outputs stay put."""
    time = waves["time"]
    end = search.stop - 2 * PS
    difference = measure.value_at(time, waves["q"] - waves["qn"], end)
    if abs(difference) < LEAST_SWING or (difference > 0) != (search.expect > 0):
        return False
    if search.stand_from is not None:
        for name, high in (("q", search.expect > 0), ("qn", search.expect < 0)):
            try:
                measure.crossing(time, waves[name], middle, not high, search.stand_from, end)
                return False
            except measure.MeasureError:
                pass
    return True


def least_working(setup, corner, search, folder, steps=SEARCH_STEPS):
    """Bisection for the least offset that works, between a low end that fails and a high end that works."""
    folder = Path(folder)
    low_level, high_level = setup.swing("Q", corner.vdd)
    middle = (low_level + high_level) / 2

    def works(offset, name):
        return judge(run_state(setup, corner, search.stimulus(offset), search.stop, folder / name), search, middle)

    low, high = search.low, search.high
    if not works(high, "high"):
        raise measure.MeasureError(f"{search.cell} {search.kind} {search.edge}: fails at {high / PS:.0f} ps")
    if works(low, "low"):
        raise measure.MeasureError(f"{search.cell} {search.kind} {search.edge}: works at {low / PS:.0f} ps")
    for step in range(steps):
        half = (low + high) / 2
        if works(half, f"step{step}"):
            high = half
        else:
            low = half
    return high


def leakage(setup, corner, drives, folder):
    """Supply power of the cell over the last 50 ps of a run that ends in the state."""
    waves = sim.run(transient(setup, corner, [held(drives)], LEAKAGE_STOP, ["i(vsup_0)"]), folder, ["supply"])
    charge = measure.integral(waves["time"], waves["supply"], LEAKAGE_STOP - 50 * PS, LEAKAGE_STOP)
    return corner.vdd * charge / (50 * PS)
