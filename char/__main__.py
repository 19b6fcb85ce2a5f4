import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import measure, sim
from char.characterise import delay_group, leakage, least_working, output_rail, tables
from char.deck import cell_setup, rail_volts
from char.liberty import library
from char.plan import CELLS, FF, GRID, GROUPS, LEAKAGE, SEARCHES, running_searches


def lef_area(cell, folder):
    text = (Path(folder) / f"{cell}.lef").read_text()
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            return float(words[1]) * float(words[3])
    raise measure.MeasureError(f"{cell}.lef has no SIZE")


def search_folder(folder, search):
    name = f"{search.kind}_{search.pin}_{search.edge}_{search.clock}_{search.load / FF:.0f}fF"
    return Path(folder) / (f"{name}_{search.state}" if search.state else name)


def clock_widths(name, searches):
    """The least CK pulse widths that the searches found, by phase."""
    clock = CELLS[name]["clock"]
    return {search.edge: job.result() for search, job in searches if search.kind == "pulse" and search.pin == clock}


def record(pins, search, value):
    """Puts a search's value on its pin; of several searches of one figure the largest, the worst, stands."""
    if search.kind == "pulse":
        entry = pins[search.pin]["pulse"]
    else:
        entry = next((arc for arc in pins[search.pin]["constraints"] if arc["type"] == search.kind), None)
        if entry is None:
            entry = {"related": search.related, "type": search.kind}
            pins[search.pin]["constraints"].append(entry)
    entry[search.edge] = measure.worst([value, entry.get(search.edge, value)])


def characterise_cell(pool, name, corner, workdir, lef_folder):
    """Submits every run of one cell that needs no other result; the returned call submits the running-clock
    searches, once CK's pulse widths are found, and returns the call that assembles the cell."""
    setup = cell_setup(name)
    folder = Path(workdir) / corner.name / name
    runs = [(group, delay_group(pool, setup, corner, group, workdir)) for group in GROUPS[name]]
    searches = [(search, pool.submit(least_working, setup, corner, search, search_folder(folder, search)))
                for search in SEARCHES[name]]
    states = {when: pool.submit(leakage, setup, corner, drives, folder / f"leakage{number}")
              for number, (when, drives) in enumerate(LEAKAGE[name].items())}

    def running():
        found = [(search, pool.submit(least_working, setup, corner, search, search_folder(folder, search)))
                 for search in running_searches(name, clock_widths(name, searches))]
        return lambda: assemble(name, setup, corner, runs, searches + found, states, lef_folder)

    return running


def assemble(name, setup, corner, runs, searches, states, lef_folder):
    spec = CELLS[name]
    pins = {pin: {"name": pin, "direction": "input", "capacitances": [], "constraints": [], "pulse": {}}
            for pin in spec["inputs"]}
    if spec["clock"]:
        pins[spec["clock"]]["clock"] = True
    for output, function in spec["function"].items():
        pins[output] = {"name": output, "direction": "output", "function": function, "arcs": [], "energy": [],
                        "rail": output_rail(name, output)}
    volts = rail_volts(setup, corner)

    for group, jobs in runs:
        results = {key: [job.result() for job in futures] for key, futures in jobs.items()}
        for found in results.values():
            for run in found:
                for pin, value in run["capacitance"].items():
                    pins[pin]["capacitances"].append(value)
        arcs, energies = tables(group, results, volts)
        for output, arc in arcs.items():
            pins[output]["arcs"].append(arc)
        for output, entry in energies.items():
            pins[output]["energy"].append(entry)

    for search, job in searches:
        record(pins, search, job.result())

    for pin in spec["inputs"]:
        values = pins[pin].pop("capacitances")
        if not values:
            raise measure.MeasureError(f"{name}: no run gives the capacitance of {pin}")
        pins[pin]["capacitance"] = sum(values) / len(values)
    leak = [{"when": when, "power": job.result()} for when, job in states.items()]
    return {"name": name, "area": lef_area(name, lef_folder), "leakage": leak, "storage": spec["storage"],
            "rails": volts, "pins": list(pins.values())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char")
    parser.add_argument("--corner", action="append", help="corner of the specification (default: all)")
    parser.add_argument("--cell", action="append", help="cell (default: every cell of char.plan)")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    known = sim.corners()
    names = args.corner or list(known)
    cells = args.cell or list(CELLS)
    start = time.time()
    with ThreadPoolExecutor(args.jobs) as pool:
        first = {name: [characterise_cell(pool, cell, known[name], args.work, args.lef) for cell in cells]
                 for name in names}
        pending = {name: [running() for running in found] for name, found in first.items()}
        for name, cells_found in pending.items():
            corner = known[name]
            found = [finish() for finish in cells_found]
            out = Path(args.out) / corner.name / f"plesiosync_{corner.name}.lib"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(library(f"plesiosync_{corner.name}", corner, GRID, found))
            print(f"wrote {out} after {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
