import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from block import merge

ROOT = Path(__file__).resolve().parent.parent

PLATFORM = Path("/opt/orfs/flow/platforms/ihp-sg13g2")
LEF = """VERSION 5.8 ;
MACRO FOO
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.000 BY 2.000 ;
END FOO
END LIBRARY
"""
DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
COMPONENTS 1 ;
- u1 FOO + PLACED ( 1000 1000 ) N ;
END COMPONENTS
END DESIGN
"""


def cell_gds(path, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 2000))
    layout.write(str(path))
    return path


@pytest.fixture
def routed(tmp_path):
    (tmp_path / "foo.lef").write_text(LEF)
    (tmp_path / "top.def").write_text(DEF)
    lefs = [PLATFORM / "lef" / "sg13g2_tech.lef", tmp_path / "foo.lef"]
    return tmp_path, lefs


# MERGE

def test_placed_cell_takes_its_own_layout(routed):
    folder, lefs = routed
    layout = merge.merge(folder / "top.def", lefs, [cell_gds(folder / "foo.gds", "FOO")], "top",
                         PLATFORM / "sg13g2.map")
    top = layout.cell("top")
    shapes = top.begin_shapes_rec(layout.layer(8, 0))
    boxes = []
    while not shapes.at_end():
        boxes.append(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    assert boxes == [db.Box(1000, 1000, 3000, 3000)]


def test_placed_cell_without_layout_fails(routed):
    folder, lefs = routed
    with pytest.raises(merge.MergeError):
        merge.merge(folder / "top.def", lefs, [], "top", PLATFORM / "sg13g2.map")


def test_layout_of_a_cell_not_placed_fails(routed):
    folder, lefs = routed
    gds = [cell_gds(folder / "foo.gds", "FOO"), cell_gds(folder / "bar.gds", "BAR")]
    with pytest.raises(merge.MergeError):
        merge.merge(folder / "top.def", lefs, gds, "top", PLATFORM / "sg13g2.map")


def test_garbled_def_fails(routed):
    folder, lefs = routed
    (folder / "top.def").write_text(DEF.replace("COMPONENTS 1 ;", "COMPONENTS one"))
    with pytest.raises(Exception):
        merge.merge(folder / "top.def", lefs, [cell_gds(folder / "foo.gds", "FOO")], "top",
                    PLATFORM / "sg13g2.map")


# NETLIST

def test_block_uses_every_cell_of_the_library():
    cells = set(tomllib.loads((ROOT / "signoff" / "plesiosync.toml").read_text())["library"]["cells"])
    netlist = (ROOT / "block" / "plesio_block.v").read_text()
    used = set(re.findall(r"^\s*(\w+)\s+u_\w+\s*\(", netlist, re.M))
    assert used == cells


@pytest.mark.parametrize("design, count", [("plesio_block", 2), ("demo_row", 1)])
def test_each_row_has_its_bias_cell_between_others(design, count):
    text = (ROOT / "block" / f"{design}.tcl").read_text()
    rows = re.findall(r"^\s*\{(u_\w+ \w+(?: u_\w+ \w+)*)\}$", text, re.M)
    assert len(rows) == count
    for row in rows:
        masters = row.split()[1::2]
        assert masters.count("BIASREF_X1") == 1
        assert masters[0] != "BIASREF_X1" and masters[-1] != "BIASREF_X1"


def test_demonstrator_schematic_holds_the_netlist_instances():
    netlist = (ROOT / "block" / "demo_row.v").read_text()
    schematic = (ROOT / "block" / "demo_row.spice").read_text()
    used = sorted(re.findall(r"^\s*(\w+)\s+(u_\w+)\s*\(", netlist, re.M))
    drawn = sorted((line.split()[-1], line.split()[0][1:].lower()) for line in schematic.splitlines()
                   if line.startswith("X"))
    assert used == drawn
