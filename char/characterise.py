import itertools
from pathlib import Path

from char import measure, sim
from char.deck import INPUT_THRESHOLD, OUTPUT_THRESHOLD, SLEW_LOWER, SLEW_UPPER, rail_volts, supply, transient
from char.plan import CELLS, DEFAULT_LOAD, DEFAULT_SLEW, GRID, LEAKAGE_STOP, PS, SEARCH_STEPS

BEFORE = 40 * PS
QUIET = 100 * PS
LEAST_SWING = 0.1


def vector(name):
    return name.replace("(", "_").replace(")", "")


def supply_probes(setup):
    """The current probe of each supply rail of instance 0, by rail."""
    return {rail: f"i({supply(rail)[1].lower()}_0)" for rail in setup.rails}


def supply_power(setup, volts, waves):
    """Power drawn from every rail of instance 0, as a waveform."""
    return sum(volts[rail] * waves[vector(probe)] for rail, probe in supply_probes(setup).items())


def output_rail(cell, pin):
    return CELLS[cell].get("rails", {}).get(pin, "VCC")


def deck(setup, corner, instances, stop, names, includes=None):
    return transient(setup, corner, instances, stop, names, klu=CELLS[setup.name].get("klu", True), includes=includes)


def probes(setup, outputs, drives, related):
    names = [f"v({pin}_0)" for pin in outputs] + [f"v({related}_0)", *supply_probes(setup).values()]
    for pin, (start, events) in drives.items():
        if events:
            names.append(f"i(vin_{pin}_0)")
            if pin in setup.pairs:
                names.append(f"i(vin_{setup.pairs[pin]}_0)")
    return names


def output_edge(time, wave, edge, settle):
    """Threshold time and transition of one output edge, on its settled levels before and after."""
    before = measure.value_at(time, wave, edge.at - BEFORE)
    after = measure.value_at(time, wave, edge.at + settle)
    low, high = (before, after) if edge.rising else (after, before)
    if high - low < LEAST_SWING:
        raise measure.MeasureError(f"{edge.output} moves {1000 * (high - low):.0f} mV at {edge.at / PS:.0f} ps")
    return measure.edge(time, wave, low, high, edge.rising, edge.at - BEFORE, OUTPUT_THRESHOLD, SLEW_LOWER,
                        SLEW_UPPER, edge.at + settle)


def measure_edges(waves, group, power, low, high):
    """Delay, transition and the supply energy above the static power, of each edge of one run.

    A cell may draw more in one state than in the other (CML2CMOS_X1 on VDD), so the static power is that of the
    state before the edge up to the output's threshold time, and that of the state after it from then on. Each
    state's power is read just before the next input edge, or the end of the run.
    """
    time = waves["time"]
    level = low + INPUT_THRESHOLD * (high - low)
    found = []
    for edge in group.edges:
        start = measure.crossing(time, waves[f"v_{group.related}_0"], level, edge.input_rising, edge.at - 100 * PS,
                                 edge.at + 100 * PS)
        middle, transition = output_edge(time, waves[f"v_{edge.output}_0"], edge, group.settle)
        later = [other.at for other in group.edges if other.at > edge.at]
        following = min(later) if later else group.stop
        before = static_power(time, power, edge.at)
        after = static_power(time, power, following)
        begin, end = edge.at + group.window[0], edge.at + group.window[1]
        supplied = measure.integral(time, power, begin, end)
        static = before * (middle - begin) + after * (end - middle)
        found.append({"delay": middle - start, "transition": transition, "dynamic_energy": supplied - static})
    return found


def static_power(time, power, edge):
    """Mean power over the quiet window that ends 50 ps before an input edge."""
    return measure.integral(time, power, edge - QUIET - 50 * PS, edge - 50 * PS) / QUIET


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
    waves = sim.run(deck(setup, corner, [instance], group.stop, names), folder, [vector(name) for name in names])
    low, high = setup.swing(group.related, corner.vdd)
    power = supply_power(setup, rail_volts(setup, corner), waves)
    return {"side": side, "edges": measure_edges(waves, group, power, low, high),
            "capacitance": capacitances(setup, drives, waves)}


def slowest(runs, number):
    """The run whose edge number is slowest; its transition goes with it."""
    if not runs:
        raise measure.MeasureError("no side state was run")
    delays = [run["edges"][number]["delay"] for run in runs]
    return runs[delays.index(measure.worst(delays))]


def energy(run, number, group, load, volts):
    """Supply energy of one edge above the static power, less C V^2 for each loaded output that rises.

    V is the rail of that output, which charges its load.
    """
    edge = group.edges[number]
    rising = [other for other in group.edges if other.at == edge.at and other.rising]
    loads = sum(load * volts[output_rail(group.cell, other.output)] ** 2 for other in rising)
    return run["edges"][number]["dynamic_energy"] - loads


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


def tables(group, results, volts):
    """Delay, transition and energy tables of one group, per output pin; results maps (row, column) to runs.

    volts gives the voltage of each supply rail.
    """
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
                                       for row in range(rows)], 0, group.settle)
        arc[f"{kind}_transition"] = bounded(f"{name} {kind}_transition",
                                            [[picked[(row, column)]["edges"][number]["transition"]
                                              for column in range(columns)] for row in range(rows)], 0, group.settle)
        entry = energies.setdefault(edge.output, {"related": group.related})
        entry[kind] = [[energy(picked[(row, column)], number, group, GRID["load"][column], volts)
                        for column in range(columns)] for row in range(rows)]
    for entry in energies.values():
        for kind in ("rise", "fall"):
            entry.setdefault(kind, [[0.0] * columns for _ in range(rows)])
    return arcs, energies


def held(cell, drives, load=DEFAULT_LOAD):
    """A cell instance with every edge at the default slew and the same load on every output."""
    return {"drives": drives, "slews": {pin: DEFAULT_SLEW for pin in drives},
            "loads": {pin: load for pin in CELLS[cell]["function"]}}


def run_state(setup, corner, drives, stop, folder, load=DEFAULT_LOAD, includes=None):
    """Q and QN of a run from the given drives; includes replace the extracted netlists."""
    return sim.run(deck(setup, corner, [held(setup.name, drives, load)], stop, ["v(q_0)", "v(qn_0)"], includes),
                   folder, ["q", "qn"])


def output_middle(setup, corner):
    """The middle of Q's levels, where a standing output is judged."""
    low, high = setup.swing("Q", corner.vdd)
    return (low + high) / 2


def final_difference(waves, search):
    """Q - QN where a search run is judged, 2 ps before its end."""
    return measure.value_at(waves["time"], waves["q"] - waves["qn"], search.stop - 2 * PS)


def judge(waves, search, middle):
    """Whether a search run works: Q - QN ends with the expected sign, and standing outputs stay put."""
    time = waves["time"]
    end = search.stop - 2 * PS
    difference = final_difference(waves, search)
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
    middle = output_middle(setup, corner)

    def works(offset, name):
        return judge(run_state(setup, corner, search.stimulus(offset), search.stop, folder / name, search.load), search,
                     middle)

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
    """Power from every supply rail of the cell over the last 50 ps of a run that ends in the state."""
    names = list(supply_probes(setup).values())
    waves = sim.run(deck(setup, corner, [held(setup.name, drives)], LEAKAGE_STOP, names), folder,
                    [vector(name) for name in names])
    power = supply_power(setup, rail_volts(setup, corner), waves)
    return measure.integral(waves["time"], power, LEAKAGE_STOP - 50 * PS, LEAKAGE_STOP) / (50 * PS)
