import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from char import sim
from char.characterise import final_difference, judge, output_middle, run_state
from char.deck import cell_setup
from char.libparse import LibertyError, parse
from char.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
# A command bench gets only its own cell, so BIASREF_X1 comes from make extract.
FIXTURE = ROOT / "build" / "extracted" / "BIASREF_X1.spice"


class BenchError(RuntimeError):
    pass


@dataclass
class SignoffCorner:
    """The corner of a signoff run, through the header that signoff writes."""
    name: str
    vdd: float
    path: str

    def header(self):
        return f".include {self.path}"


@dataclass
class Bench:
    """The cell under test of one signoff run, and what its decks take from that run."""
    cell: str
    setup: object
    corner: SignoffCorner
    includes: list
    liberty: Path


def subckt(netlist):
    """The name of the first subcircuit of a netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    found = re.search(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I)
    if not found:
        raise BenchError(f"{path} has no .subckt")
    return found.group(1)


def liberty_cell(liberty, cell):
    """The group of one cell in a Liberty file."""
    path = Path(liberty)
    if not path.is_file():
        raise BenchError(f"no Liberty file {path}")
    try:
        found = parse(path.read_text()).find("cell", cell)
    except LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    if not found:
        raise BenchError(f"{path} has no cell {cell}")
    return found[0]


def signoff_bench(netlist, header, corner_name, vdd, cells):
    """The bench of signoff's netlist, which must hold one of cells, with the committed Liberty of the corner."""
    cell = subckt(netlist)
    if cell not in cells:
        raise BenchError(f"{cell} is not a cell of this bench")
    if not FIXTURE.is_file():
        raise BenchError(f"no extracted netlist {FIXTURE}; run make extract first")
    return Bench(cell, cell_setup(cell, netlist=netlist), SignoffCorner(corner_name, vdd, header), [netlist, FIXTURE],
                 ROOT / "lib" / corner_name / f"plesiosync_{corner_name}.lib")


def margin(waves, search):
    """Q - QN where the case is judged, on the side that it expects; negative on the wrong side."""
    return final_difference(waves, search) * (1 if search.expect > 0 else -1)


def judged(bench, drives, search, load, folder):
    """One run of the cell under test, judged as the characteriser judges a search: whether it works, its margin and
    its waves."""
    waves = run_state(bench.setup, bench.corner, drives, search.stop, folder, load, bench.includes)
    return judge(waves, search, output_middle(bench.setup, bench.corner)), margin(waves, search), waves


def main(name, measure):
    """Runs measure(folder, netlist, header, corner, vdd) from signoff's environment; it returns the figures and
    the lines of each case."""
    try:
        found, lines = measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_NETLIST"],
                               os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_CORNER"],
                               float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        print(f"{name}: {error} is not set", file=sys.stderr)
        return 1
    except (BenchError, MeasureError, sim.SimError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.4f}" if isinstance(value, float) else f"{figure} = {value}")
    for line in lines:
        print(line)
    return 0
