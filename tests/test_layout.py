import gdstk
import klayout.db as db
import pytest

from layout import lef, route
from layout.draw import Box, Canvas
from rules.layers import layer
from rules.table import rule


# ROUTER SPACING CHECK

def router_with(first, second):
    router = route.Router(Canvas("SPACING"))
    router.keep(2, *first)
    router.keep(2, *second)
    return router


def test_two_nets_at_the_spacing_pass():
    space = rule("Mn_b")
    router = router_with(("A", Box(0, 0, 0.2, 2)), ("B", Box(0.2 + space, 0, 0.4 + space, 2)))
    assert router.problems() == []


def test_two_nets_one_step_closer_fail_in_both_orders():
    space = rule("Mn_b") - 0.005
    near = ("B", Box(0.2 + space, 0, 0.4 + space, 2))
    assert len(router_with(("A", Box(0, 0, 0.2, 2)), near).problems()) == 1
    assert len(router_with(near, ("A", Box(0, 0, 0.2, 2))).problems()) == 1


def test_one_net_may_touch_itself():
    assert router_with(("A", Box(0, 0, 0.2, 2)), ("A", Box(0.2, 0, 0.4, 2))).problems() == []


def test_bent_wire_is_refused():
    with pytest.raises(route.RoutingError, match="not straight"):
        route.Router(Canvas("BENT")).wire(2, "A", 0, 0, 1, 1)


# ROUTING REPORT

def test_report_without_problems_passes(tmp_path):
    path = tmp_path / "CELL.route.txt"
    path.write_text("spacing problems: 0\n")
    assert route.report([path])


def test_report_with_a_problem_fails(tmp_path):
    path = tmp_path / "CELL.route.txt"
    path.write_text("spacing problems: 1\nMetal2: A and B\n")
    assert not route.report([path])


def test_missing_or_garbled_report_fails(tmp_path):
    garbled = tmp_path / "garbled.route.txt"
    garbled.write_text("Metal2: A and B\n")
    short = tmp_path / "short.route.txt"
    short.write_text("spacing problems: 2\nMetal2: A and B\n")
    assert not route.report([tmp_path / "absent.route.txt"])
    assert not route.report([garbled])
    assert not route.report([short])


# LEF WRITER

def small_cell(tmp_path, label_off=False, boundary=True):
    canvas = Canvas("SMALL")
    if boundary:
        canvas.rect("prBoundary", Box(0, 0, 0.96, 15.12), "boundary")
    canvas.pin("Metal2", "A", Box(0.33, 4, 0.63, 10))
    canvas.rect("Metal1", Box(0.2, 1, 0.7, 2))
    if label_off:
        canvas.cell.remove(*canvas.cell.labels)
        canvas.label("Metal2", "A", 0.48, 12)
    library = gdstk.Library()
    library.add(canvas.cell)
    path = tmp_path / "SMALL.gds"
    library.write_gds(str(path))
    return path


def test_lef_puts_pins_and_obstructions(tmp_path):
    out = tmp_path / "SMALL.lef"
    lef.write_lef(small_cell(tmp_path), "SMALL", {"A": ("INPUT", "SIGNAL")}, out)
    text = out.read_text()
    assert "SIZE 0.960 BY 15.120" in text
    assert "RECT 0.330 4.000 0.630 10.000" in text
    assert "LAYER Metal1 ;\n      RECT 0.200 1.000 0.700 2.000" in text


def test_lef_refuses_a_label_off_its_pin(tmp_path):
    with pytest.raises(ValueError, match="lies on no pin shape"):
        lef.write_lef(small_cell(tmp_path, label_off=True), "SMALL", {"A": ("INPUT", "SIGNAL")}, tmp_path / "x.lef")


def test_lef_refuses_a_missing_pin_and_boundary(tmp_path):
    with pytest.raises(ValueError, match="no pin shape for B"):
        lef.write_lef(small_cell(tmp_path), "SMALL", {"A": ("INPUT", "SIGNAL"), "B": ("INPUT", "SIGNAL")}, tmp_path / "x.lef")
    with pytest.raises(ValueError, match="prBoundary"):
        lef.write_lef(small_cell(tmp_path, boundary=False), "SMALL", {"A": ("INPUT", "SIGNAL")}, tmp_path / "x.lef")


def test_lef_refuses_a_missing_cell(tmp_path):
    with pytest.raises(ValueError, match="holds no cell"):
        lef.write_lef(small_cell(tmp_path), "OTHER", {"A": ("INPUT", "SIGNAL")}, tmp_path / "x.lef")


def test_layers_read_by_name():
    assert layer("Metal2", "pin") == (10, 2)
    assert db.LayerInfo(*layer("Metal3")).layer == 30
