import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

from rules.layers import layer
from rules.table import RuleError, rule
from template import check
from template.check import TemplateError
from template.template import TEMPLATE

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "cells" / "CMLLAT_X1" / "CMLLAT_X1.py"
PORTS = ["D", "DN", "CK", "CKN", "Q", "QN", "VCC", "VEE", "VBIAS"]
STEP = 0.005


def load_generator(name="CMLLAT_X1"):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / name / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("cell") / "CMLLAT_X1.gds"
    load_generator().draw().write(path)
    return path


@pytest.fixture
def copy(built):
    return check.read_cell(built)


# EDITING HELPERS

def shapes_of(layout, cell, name, purpose="drawing"):
    return cell.shapes(layout.layer(*layer(name, purpose)))


def rounded(box):
    return tuple(round(value, 4) for value in (box.left, box.bottom, box.right, box.top))


def find(layout, cell, name, purpose, wanted):
    found = [shape for shape in shapes_of(layout, cell, name, purpose).each() if rounded(shape.dbbox()) == wanted]
    assert found, f"no {name}.{purpose} shape {wanted}"
    return found[0]


def label(layout, cell, name, text):
    found = [shape for shape in shapes_of(layout, cell, name, "text").each() if shape.is_text() and shape.text_string == text]
    assert len(found) == 1
    return found[0]


def replace(layout, cell, name, purpose, wanted, box):
    shapes_of(layout, cell, name, purpose).erase(find(layout, cell, name, purpose, wanted))
    shapes_of(layout, cell, name, purpose).insert(db.DBox(*box))


def move(shapes, dx, dy):
    for shape in shapes:
        shape.transform(db.DTrans(dx, dy))


def add(layout, cell, name, box, purpose="drawing"):
    shapes_of(layout, cell, name, purpose).insert(db.DBox(*box))


def text(layout, cell, name, string, x, y):
    shapes_of(layout, cell, name, "text").insert(db.DText(string, db.DTrans(x, y)))


def frame(layout):
    return db.Box(0, 0, round(WIDTH / layout.dbu), round(TEMPLATE.height_um / layout.dbu))


SITES = load_generator().SITES
WIDTH, HEIGHT = round(SITES * TEMPLATE.site_um, 3), TEMPLATE.height_um
RAIL = TEMPLATE.rail_width_um / 2
TRACK = TEMPLATE.track_width_um / 2
VEE = (0.0, -RAIL, WIDTH, RAIL)
VCC = (0.0, round(HEIGHT - RAIL, 4), WIDTH, round(HEIGHT + RAIL, 4))
VBIAS = (0.0, round(TEMPLATE.vbias_y_um - TRACK, 4), WIDTH, round(TEMPLATE.vbias_y_um + TRACK, 4))
VDD = (0.0, round(TEMPLATE.vdd_y_um - TRACK, 4), WIDTH, round(TEMPLATE.vdd_y_um + TRACK, 4))


# BUILT CELL

def test_built_cell_passes(copy):
    layout, cell = copy
    assert check.check_cell(layout, cell, PORTS) == []


def test_command_passes_built_cell(built, capsys):
    assert check.main([str(built)]) == 0
    line = capsys.readouterr().out.strip()
    assert line == f"CMLLAT_X1: pass ({WIDTH:g} x 15.12 um, {SITES} sites, pin pairs D/DN CK/CKN Q/QN, VDD track unlabelled)"


def test_ports_from_the_schematic_match_the_generator():
    assert check.ports_from_spice(GENERATOR.with_suffix(".spice"), "CMLLAT_X1") == PORTS


# BOUNDARY

def test_boundary_one_step_high_fails(copy):
    layout, cell = copy
    replace(layout, cell, "prBoundary", "boundary", (0.0, 0.0, WIDTH, HEIGHT), (0, 0, WIDTH, HEIGHT + STEP))
    assert check.check_cell(layout, cell, PORTS) == [
        "boundary: height is 15.125 um, the template's is 15.12 um",
        "rails: VCC rail is centred on y = 15.12 um, the top edge is y = 15.125 um",
    ]


def test_boundary_width_off_the_site_fails(copy):
    layout, cell = copy
    replace(layout, cell, "prBoundary", "boundary", (0.0, 0.0, WIDTH, HEIGHT), (0, 0, WIDTH + STEP, HEIGHT))
    misses = check.check_cell(layout, cell, PORTS)
    assert f"boundary: width {WIDTH + STEP:g} um is not a whole multiple of the 0.48 um site" in misses


def test_boundary_off_the_origin_fails(copy):
    layout, cell = copy
    replace(layout, cell, "prBoundary", "boundary", (0.0, 0.0, WIDTH, HEIGHT), (0.48, 0, WIDTH + 0.48, HEIGHT))
    misses = check.check_cell(layout, cell, PORTS)
    assert "boundary: prBoundary starts at (0.48, 0), not at the origin" in misses


def test_boundary_of_two_boxes_fails(copy):
    layout, cell = copy
    add(layout, cell, "prBoundary", (WIDTH + 1, 0, WIDTH + 2, 1), "boundary")
    assert check.check_cell(layout, cell, PORTS)[0] == "boundary: prBoundary is 2 polygon(s), not one box"


# RAILS

def test_rail_one_step_narrower_fails(copy):
    layout, cell = copy
    narrow = (0, -RAIL, WIDTH, RAIL - STEP)
    replace(layout, cell, "Metal1", "drawing", VEE, narrow)
    replace(layout, cell, "Metal1", "pin", VEE, narrow)
    assert check.check_cell(layout, cell, PORTS) == [
        "rails: VEE rail is 0.995 um wide, the template's is 1 um",
        "rails: VEE rail is centred on y = -0.0025 um, the bottom edge is y = 0 um",
    ]


def test_rail_one_step_wider_fails(copy):
    layout, cell = copy
    replace(layout, cell, "Metal1", "drawing", VEE, (0, -RAIL - STEP, WIDTH, RAIL))
    misses = check.check_cell(layout, cell, PORTS)
    assert misses[0] == "rails: VEE rail is 1.005 um wide, the template's is 1 um"


def test_rail_shifted_one_step_fails(copy):
    layout, cell = copy
    move([find(layout, cell, "Metal1", "drawing", VCC), find(layout, cell, "Metal1", "pin", VCC),
          label(layout, cell, "Metal1", "VCC")], 0, STEP)
    assert check.check_cell(layout, cell, PORTS) == ["rails: VCC rail is centred on y = 15.125 um, the top edge is y = 15.12 um"]


def test_rail_one_step_short_fails(copy):
    layout, cell = copy
    replace(layout, cell, "Metal1", "drawing", VEE, (0, -RAIL, WIDTH - STEP, RAIL))
    misses = check.check_cell(layout, cell, PORTS)
    assert misses[0] == f"rails: VEE rail: no Metal1 spans the full width at y = 0 um (uncovered x {WIDTH - STEP:g} to {WIDTH:g})"


def test_missing_vcc_label_fails(copy):
    layout, cell = copy
    shapes_of(layout, cell, "Metal1", "text").erase(label(layout, cell, "Metal1", "VCC"))
    assert check.check_cell(layout, cell, PORTS) == ["rails: VCC rail has no VCC label on Metal1"]


def test_rail_label_off_its_pin_shape_fails(copy):
    layout, cell = copy
    shapes_of(layout, cell, "Metal1", "pin").erase(find(layout, cell, "Metal1", "pin", VEE))
    add(layout, cell, "Metal1", (0, -RAIL, 10.0, RAIL), "pin")
    assert check.check_cell(layout, cell, PORTS) == [f"rails: VEE label at ({WIDTH / 2:g}, 0) is on no Metal1 pin shape"]


def test_rail_label_off_the_rail_fails(copy):
    layout, cell = copy
    move([label(layout, cell, "Metal1", "VEE")], 0, 2.0)
    assert check.check_cell(layout, cell, PORTS) == [f"rails: VEE label at ({WIDTH / 2:g}, 2) is off the rail"]


# TRACKS

def test_vbias_track_one_step_off_fails(copy):
    layout, cell = copy
    move([find(layout, cell, "Metal3", "drawing", VBIAS), find(layout, cell, "Metal3", "pin", VBIAS),
          label(layout, cell, "Metal3", "VBIAS")], 0, STEP)
    assert check.check_cell(layout, cell, PORTS) == [
        "tracks: VBIAS track is centred on y = 3.365 um, the template's centre is y = 3.36 um"]


def test_missing_vdd_track_fails(copy):
    layout, cell = copy
    shapes_of(layout, cell, "Metal3").erase(find(layout, cell, "Metal3", "drawing", VDD))
    assert check.check_cell(layout, cell, PORTS) == [
        f"tracks: VDD track: no Metal3 spans the full width at y = 13.02 um (uncovered x 0 to {WIDTH:g})"]


def test_vdd_track_narrower_fails(copy):
    layout, cell = copy
    replace(layout, cell, "Metal3", "drawing", VDD, (0, VDD[1], WIDTH, VDD[3] - STEP))
    misses = check.check_cell(layout, cell, PORTS)
    assert misses[0] == "tracks: VDD track is 0.395 um wide, the template's is 0.4 um"


def test_vdd_port_without_vdd_label_fails(copy):
    layout, cell = copy
    assert check.check_cell(layout, cell, PORTS + ["VDD"]) == ["tracks: VDD track has no VDD label on Metal3"]


def test_vdd_port_with_labelled_vdd_track_passes(copy):
    layout, cell = copy
    add(layout, cell, "Metal3", VDD, "pin")
    text(layout, cell, "Metal3", "VDD", 32.16, TEMPLATE.vdd_y_um)
    assert check.check_cell(layout, cell, PORTS + ["VDD"]) == []


def test_vdd_label_without_vdd_port_fails(copy):
    layout, cell = copy
    add(layout, cell, "Metal3", VDD, "pin")
    text(layout, cell, "Metal3", "VDD", 32.16, TEMPLATE.vdd_y_um)
    assert check.check_cell(layout, cell, PORTS) == ["tracks: VDD label on Metal3 at (32.16, 13.02) in a cell without a VDD port"]


def test_vbias_pin_shape_off_the_track_fails(copy):
    layout, cell = copy
    replace(layout, cell, "Metal3", "pin", VBIAS, (0, VBIAS[1], WIDTH, VBIAS[3] + STEP))
    assert check.check_cell(layout, cell, PORTS) == ["tracks: VBIAS pin shape under the label at (1, 3.36) runs off the track"]


# STRAP LANDINGS

def test_metal2_in_the_landing_band_fails(copy):
    layout, cell = copy
    add(layout, cell, "Metal2", (30.0, TEMPLATE.landing_band_um - STEP, 30.3, 2.0))
    assert check.check_cell(layout, cell, PORTS) == [
        "landing: Metal2 at x 30 to 30.3 reaches down to y = 0.895 um, 0.895 um from the bottom edge, inside the 0.9 um landing band"]


def test_metal3_in_the_top_landing_band_fails(copy):
    layout, cell = copy
    top = round(HEIGHT - TEMPLATE.landing_band_um + STEP, 4)
    add(layout, cell, "Metal3", (30.0, 13.5, 30.3, top))
    assert check.check_cell(layout, cell, PORTS) == [
        "landing: Metal3 at x 30 to 30.3 reaches up to y = 14.225 um, 0.895 um from the top edge, inside the 0.9 um landing band"]


def test_metal2_at_the_landing_band_passes(copy):
    layout, cell = copy
    add(layout, cell, "Metal2", (30.0, TEMPLATE.landing_band_um, 30.3, 2.0))
    add(layout, cell, "Metal2", (30.0, 13.0, 30.3, round(HEIGHT - TEMPLATE.landing_band_um, 4)))
    assert check.check_cell(layout, cell, PORTS) == []


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_landing_reports_the_deepest_shape(order):
    layout = db.Layout()
    region = db.Region([db.DBox(x, y, x + 0.3, 2.0).to_itype(layout.dbu) for x, y in zip((10.0, 20.0), order)])
    misses = check.landing_intrusions(layout, region, frame(layout), "Metal2")
    assert len(misses) == 1
    assert "reaches down to y = 0.5 um" in misses[0]


@pytest.mark.parametrize("order", [(14.4, 14.7), (14.7, 14.4)])
def test_landing_reports_the_highest_shape(order):
    layout = db.Layout()
    region = db.Region([db.DBox(x, 13.0, x + 0.3, y).to_itype(layout.dbu) for x, y in zip((10.0, 20.0), order)])
    misses = check.landing_intrusions(layout, region, frame(layout), "Metal3")
    assert len(misses) == 1
    assert "reaches up to y = 14.7 um, 0.42 um from the top edge" in misses[0]


# DIFFERENTIAL PINS

def pin_stripe(layout, cell, net):
    point = label(layout, cell, "Metal2", net).text_dpos
    found = [shape for shape in shapes_of(layout, cell, "Metal2", "pin").each() if shape.dbbox().contains(point)]
    assert len(found) == 1
    return found[0]


def test_pin_one_step_off_its_pitch_fails(copy):
    layout, cell = copy
    stripe = pin_stripe(layout, cell, "DN")
    add(layout, cell, "Metal2", rounded(stripe.dbbox().moved(STEP, 0)))
    move([stripe, label(layout, cell, "Metal2", "DN")], STEP, 0)
    assert check.check_cell(layout, cell, PORTS) == [
        "pins: DN pin centre x = 25.925 um is off the 0.48 um grid",
        "pins: D/DN centres are 0.965 um apart, the template's pitch is 0.96 um",
    ]


def test_pin_one_step_narrower_fails(copy):
    layout, cell = copy
    stripe = pin_stripe(layout, cell, "CK")
    box = stripe.dbbox()
    shapes_of(layout, cell, "Metal2", "pin").erase(stripe)
    add(layout, cell, "Metal2", (box.left, box.bottom, box.right - STEP, box.top), "pin")
    assert check.check_cell(layout, cell, PORTS) == [
        "pins: CK pin is 0.295 um wide, the template's is 0.3 um",
        "pins: CK pin centre x = 11.9975 um is off the 0.48 um grid",
        "pins: CK/CKN centres are 0.9625 um apart, the template's pitch is 0.96 um",
    ]


def test_pin_without_label_fails(copy):
    layout, cell = copy
    shapes_of(layout, cell, "Metal2", "text").erase(label(layout, cell, "Metal2", "QN"))
    assert check.check_cell(layout, cell, PORTS) == ["pins: QN has 0 Metal2 labels, not one"]


def test_pin_label_off_its_pin_shape_fails(copy):
    layout, cell = copy
    shapes_of(layout, cell, "Metal2", "pin").erase(pin_stripe(layout, cell, "Q"))
    assert check.check_cell(layout, cell, PORTS) == ["pins: Q label at (57.12, 7.2) is on no Metal2 pin shape"]


def test_pin_twice_labelled_fails(copy):
    layout, cell = copy
    text(layout, cell, "Metal2", "D", 24.96, 5.0)
    assert check.check_cell(layout, cell, PORTS) == ["pins: D has 2 Metal2 labels at (24.96, 5), (24.96, 7.2), not one"]


def test_pin_without_drawn_metal_fails(copy):
    layout, cell = copy
    add(layout, cell, "Metal2", (43.53, 4.1, 43.83, 10.3), "pin")
    text(layout, cell, "Metal2", "A", 43.68, 7.2)
    add(layout, cell, "Metal2", (44.49, 4.1, 44.79, 10.3), "pin")
    add(layout, cell, "Metal2", (44.49, 4.1, 44.79, 10.3))
    text(layout, cell, "Metal2", "AN", 44.64, 7.2)
    assert check.check_cell(layout, cell, PORTS + ["A", "AN"]) == ["pins: A pin shape is not all on drawn Metal2"]


def test_unpaired_port_is_not_checked_as_a_pair(copy):
    layout, cell = copy
    assert check.check_cell(layout, cell, PORTS + ["A"]) == []


# EDGES

def test_psd_one_step_inside_its_inset_fails(copy):
    layout, cell = copy
    shape = [shape for shape in shapes_of(layout, cell, "pSD").each() if round(shape.dbbox().left, 4) == TEMPLATE.psd_inset_um][0]
    box = shape.dbbox()
    shapes_of(layout, cell, "pSD").erase(shape)
    add(layout, cell, "pSD", (box.left - STEP, box.bottom, box.right, box.top))
    assert check.check_cell(layout, cell, PORTS) == ["edges: pSD is 0.195 um from the left edge, the template keeps 0.2 um"]


def test_nwell_one_step_inside_its_inset_fails(copy):
    layout, cell = copy
    shape = list(shapes_of(layout, cell, "NWell").each())[0]
    box = shape.dbbox()
    shapes_of(layout, cell, "NWell").erase(shape)
    add(layout, cell, "NWell", (box.left, box.bottom, box.right, round(HEIGHT - TEMPLATE.nwell_inset_um + STEP, 4)))
    assert check.check_cell(layout, cell, PORTS) == ["edges: NWell is 0.305 um from the top edge, the template keeps 0.31 um"]


def test_trans_one_step_inside_its_inset_fails(copy):
    layout, cell = copy
    add(layout, cell, "TRANS", (round(WIDTH - TEMPLATE.hbt_inset_um - 1.0, 4), 5.0, round(WIDTH - TEMPLATE.hbt_inset_um + STEP, 4), 6.0))
    assert check.check_cell(layout, cell, PORTS) == [
        "edges: TRANS.drawing is 1.095 um from the right edge, the template keeps 1.1 um"]


def test_activ_one_step_inside_the_edge_clearance_fails(copy):
    layout, cell = copy
    add(layout, cell, "Activ", (TEMPLATE.edge_clear_um - STEP, 12.0, 0.6, 12.3))
    assert check.check_cell(layout, cell, PORTS) == [
        "edges: Activ is 0.195 um from the left edge, the template keeps 0.2 um"]


def test_metal1_off_the_rails_near_the_edge_fails(copy):
    layout, cell = copy
    add(layout, cell, "Metal1", (round(WIDTH - 1.0, 4), 13.6, round(WIDTH - TEMPLATE.edge_clear_um + STEP, 4), 13.9))
    assert check.check_cell(layout, cell, PORTS) == [
        "edges: Metal1 off the rails is 0.195 um from the right edge, the template keeps 0.2 um"]


def test_metal1_rail_past_the_edge_fails(copy):
    layout, cell = copy
    replace(layout, cell, "Metal1", "drawing", VEE, (-STEP, -RAIL, WIDTH, RAIL))
    assert check.check_cell(layout, cell, PORTS) == [
        "edges: Metal1 off the rails is -0.005 um from the left edge, the template keeps 0.2 um"]


def test_metal3_off_the_tracks_near_the_edge_fails(copy):
    layout, cell = copy
    add(layout, cell, "Metal3", (0.1, 5.0, 1.0, 5.2))
    assert check.check_cell(layout, cell, PORTS) == [
        "edges: Metal3 off the tracks is 0.1 um from the left edge, the template keeps 0.2 um"]


def test_shapes_at_their_insets_pass(copy):
    layout, cell = copy
    add(layout, cell, "NWell", (TEMPLATE.nwell_inset_um, 12.0, 1.0, 12.5))
    add(layout, cell, "TRANS", (TEMPLATE.hbt_inset_um, 5.0, 1.5, 6.0))
    add(layout, cell, "GatPoly", (round(WIDTH - 1.0, 4), 12.0, round(WIDTH - TEMPLATE.edge_clear_um, 4), 12.2))
    assert check.check_cell(layout, cell, PORTS) == []


@pytest.mark.parametrize("left, right, worst", [(0.15, 0.1, "0.1 um from the right edge"), (0.1, 0.15, "0.1 um from the left edge")])
def test_inset_reports_the_nearest_edge(left, right, worst):
    layout = db.Layout()
    boxes = [db.DBox(left, 5.0, 2.0, 6.0), db.DBox(WIDTH - 2.0, 5.0, WIDTH - right, 6.0)]
    for order in (boxes, boxes[::-1]):
        region = db.Region([box.to_itype(layout.dbu) for box in order])
        assert check.inset_miss(layout, region, frame(layout), TEMPLATE.psd_inset_um, "pSD") == [
            f"edges: pSD is {worst}, the template keeps 0.2 um"]


@pytest.mark.parametrize("order", [(0.1, 0.19), (0.19, 0.1)])
def test_inset_reports_the_nearer_of_two_shapes(order):
    layout = db.Layout()
    region = db.Region([db.DBox(x, y, 2.0, y + 1.0).to_itype(layout.dbu) for x, y in zip(order, (4.0, 8.0))])
    assert check.inset_miss(layout, region, frame(layout), TEMPLATE.edge_clear_um, "Metal2", ("left", "right")) == [
        "edges: Metal2 is 0.1 um from the left edge, the template keeps 0.2 um"]


# TAPS

def test_missing_ptap_fails(copy):
    layout, cell = copy
    activ, cont = check.shapes(layout, cell, "Activ"), check.shapes(layout, cell, "Cont")
    taps = check.ptaps(activ, check.shapes(layout, cell, "NWell"), check.shapes(layout, cell, "pSD"),
                       check.shapes(layout, cell, "GatPoly"), cont)
    assert not taps.is_empty()
    contacts = shapes_of(layout, cell, "Cont")
    for shape in [shape for shape in contacts.each() if not taps.interacting(db.Region(shape.bbox())).is_empty()]:
        contacts.erase(shape)
    misses = check.check_cell(layout, cell, PORTS)
    assert misses[0] == "taps: no ptap (Activ inside pSD, outside NWell, free of GatPoly, with Cont)"
    assert misses[1:] and all(miss.startswith("latch-up: N+ Activ at ") for miss in misses[1:])


def test_missing_ntap_fails(copy):
    layout, cell = copy
    nwell = check.shapes(layout, cell, "NWell")
    activ = shapes_of(layout, cell, "Activ")
    for shape in [shape for shape in activ.each() if not db.Region(shape.bbox()).inside(nwell).is_empty()]:
        activ.erase(shape)
    assert check.check_cell(layout, cell, PORTS) == ["taps: no ntap (Activ inside NWell, outside pSD, free of GatPoly, with Cont)"]


def tap_regions(activ, nwell=(), psd=(), gatpoly=(), cont=()):
    region = lambda boxes: db.Region([db.Box(*box) for box in boxes])  # noqa: E731
    return region([activ]), region(nwell), region(psd), region(gatpoly), region(cont)


def test_ptap_shapes():
    activ = (0, 0, 1000, 500)
    inside = [(-200, -200, 1200, 700)]
    cut = [(100, 100, 260, 260)]
    assert not check.ptaps(*tap_regions(activ, psd=inside, cont=cut)).is_empty()
    assert check.ptaps(*tap_regions(activ, psd=inside)).is_empty()
    assert check.ptaps(*tap_regions(activ, psd=inside, cont=cut, nwell=inside)).is_empty()
    assert check.ptaps(*tap_regions(activ, psd=inside, cont=cut, gatpoly=[(400, -200, 500, 700)])).is_empty()
    assert check.ptaps(*tap_regions(activ, psd=[(0, 0, 995, 500)], cont=cut)).is_empty()


def test_ntap_shapes():
    activ = (0, 0, 1000, 500)
    inside = [(-310, -310, 1310, 810)]
    cut = [(100, 100, 260, 260)]
    assert not check.ntaps(*tap_regions(activ, nwell=inside, cont=cut)).is_empty()
    assert check.ntaps(*tap_regions(activ, nwell=inside)).is_empty()
    assert check.ntaps(*tap_regions(activ, nwell=inside, cont=cut, psd=inside)).is_empty()
    assert check.ntaps(*tap_regions(activ, nwell=inside, cont=cut, gatpoly=[(400, -200, 500, 700)])).is_empty()


# LATCH-UP

def latchup_layout(nactiv, ties=(), bare=(), nwell=(), psd=(), block=()):
    """A cell of N+ Activ boxes and contacted ptaps, in um; bare ptaps have no Cont."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("LU")
    for box in nactiv:
        add(layout, cell, "Activ", box)
    for (x0, y0, x1, y1), contacted in [(box, True) for box in ties] + [(box, False) for box in bare]:
        add(layout, cell, "Activ", (x0, y0, x1, y1))
        add(layout, cell, "pSD", (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))
        if contacted:
            add(layout, cell, "Cont", (x0 + 0.07, y0 + 0.07, x0 + 0.23, y0 + 0.23))
    add(layout, cell, "Cont", (-50.0, -50.0, -49.84, -49.84))
    for box in nwell:
        add(layout, cell, "NWell", box)
    for box in psd:
        add(layout, cell, "pSD", box)
    for box in block:
        add(layout, cell, "nSD", box, "block")
    return layout, cell


def tie_at(x, y):
    return (x, y, x + 0.4, y + 2.0)


NACTIV = (0.0, 0.0, 2.0, 2.0)


def test_latchup_tie_at_the_distance_passes():
    reach = rule("LU_b")
    layout, cell = latchup_layout([NACTIV], [tie_at(reach, 0.0)])
    assert check.check_latchup(layout, cell) == []


def test_latchup_tie_just_past_the_distance_fails():
    reach = rule("LU_b")
    layout, cell = latchup_layout([NACTIV], [tie_at(reach + STEP, 0.0)])
    assert check.check_latchup(layout, cell) == [
        "latch-up: N+ Activ at (0.0025, 1) is over 20 um from every ptap (LU.b), in (0, 0; 0.005, 2)"]


def test_latchup_diagonal_distance():
    # corner to corner: 14.14 um each way is 19.997 um, 14.145 um is 20.004 um
    inside = latchup_layout([NACTIV], [tie_at(14.14, 14.14)])
    past = latchup_layout([NACTIV], [tie_at(14.145, 14.145)])
    assert check.check_latchup(*inside) == []
    missed = check.check_latchup(*past)
    assert len(missed) == 1 and missed[0].startswith("latch-up: N+ Activ at (")


def test_latchup_nearest_tie_decides_in_both_orders():
    reach = rule("LU_b")
    near, past, far = tie_at(reach - STEP, 0.0), tie_at(reach + STEP, 0.0), tie_at(reach + 1.0, 0.0)
    for ties in ([near, far], [far, near]):
        assert check.check_latchup(*latchup_layout([NACTIV], ties)) == []
    for ties in ([past, far], [far, past]):
        assert check.check_latchup(*latchup_layout([NACTIV], ties)) == [
            "latch-up: N+ Activ at (0.0025, 1) is over 20 um from every ptap (LU.b), in (0, 0; 0.005, 2)"]


def test_latchup_counts_only_contacted_ptaps():
    layout, cell = latchup_layout([NACTIV], bare=[tie_at(3.0, 0.0)])
    assert check.check_latchup(layout, cell) == [
        "latch-up: N+ Activ at (1, 1) is over 20 um from every ptap (LU.b), in (0, 0; 2, 2)"]


def test_latchup_judges_only_nactiv_in_pwell():
    far = [(100.0, 0.0, 102.0, 2.0), (200.0, 0.0, 202.0, 2.0), (300.0, 0.0, 302.0, 2.0), (400.0, 0.0, 402.0, 2.0)]
    layout, cell = latchup_layout(far, [tie_at(-1.0, 0.0)], nwell=[(99.0, -1.0, 103.0, 3.0)], psd=[(199.0, -1.0, 203.0, 3.0)],
                                  block=[(299.0, -1.0, 303.0, 3.0)])
    assert check.check_latchup(layout, cell) == [
        "latch-up: N+ Activ at (401, 1) is over 20 um from every ptap (LU.b), in (400, 0; 402, 2)"]


def test_latchup_without_a_rule_value_fails(monkeypatch):
    def missing(name):
        raise RuleError(f"rule {name!r} is not in drc_rules of the kit's technology JSON")

    monkeypatch.setattr(check, "rule", missing)
    layout, cell = latchup_layout([NACTIV], [tie_at(3.0, 0.0)])
    with pytest.raises(TemplateError, match="latch-up: rule 'LU_b' is not in drc_rules"):
        check.check_latchup(layout, cell)


def test_latchup_without_activ_fails(copy):
    layout, cell = copy
    layout.clear_layer(layout.layer(*layer("Activ", "drawing")))
    assert "layers: layer Activ.drawing (1/0) is missing" in check.check_cell(layout, cell, PORTS)
    with pytest.raises(check.MissingLayer):
        check.check_latchup(layout, cell)


def test_biasref_far_end_of_xm9(tmp_path, monkeypatch):
    # without its upright ptap, XM9's right end is the part of the issue's report, centred at y 2.03 near x 122.5
    module = load_generator("BIASREF_X1")
    path = tmp_path / "BIASREF_X1.gds"
    module.draw().write(path)
    assert check.check_latchup(*check.read_cell(path)) == []
    monkeypatch.setattr(module.CmlCell, "ptap_right_of", lambda cell, mos: None)
    module.draw().write(path)
    missed = check.check_latchup(*check.read_cell(path))
    assert missed == [
        "latch-up: N+ Activ at (122.418, 2.03) is over 20 um from every ptap (LU.b), in (121.356, 1.03; 123.48, 3.03)"]
    # by hand: the ring ties' corner at (101.55, 3.8) to the part's lower left corner
    assert abs(math.hypot(121.356 - 101.55, 3.8 - 1.03) - rule("LU_b")) < STEP


# MISSING AND GARBLED INPUT

def test_missing_metal3_fails(copy, tmp_path, capsys):
    layout, cell = copy
    for purpose in ("drawing", "pin", "text"):
        layout.clear_layer(layout.layer(*layer("Metal3", purpose)))
    assert check.check_cell(layout, cell, PORTS) == ["layers: layer Metal3.drawing (30/0) is missing"]

    path = tmp_path / "CMLLAT_X1.gds"
    layout.write(str(path))
    assert check.main([str(path), "--ports", ",".join(PORTS)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "CMLLAT_X1: FAIL, 1 template miss(es)", "CMLLAT_X1: layers: layer Metal3.drawing (30/0) is missing"]


def test_missing_boundary_layer_fails(copy):
    layout, cell = copy
    layout.clear_layer(layout.layer(*layer("prBoundary", "boundary")))
    assert check.check_cell(layout, cell, PORTS) == ["layers: layer prBoundary.boundary (189/4) is missing"]


def test_garbled_gds_fails(built, tmp_path, capsys):
    path = tmp_path / "CMLLAT_X1.gds"
    path.write_bytes(built.read_bytes()[:300])
    with pytest.raises(TemplateError, match=r"CMLLAT_X1: cannot read GDS file .*CMLLAT_X1.gds: Unexpected end-of-file"):
        check.read_cell(path)
    assert check.main([str(path)]) == 1
    assert "CMLLAT_X1: cannot read GDS file" in capsys.readouterr().out


def test_text_file_as_gds_fails(tmp_path):
    path = tmp_path / "CMLLAT_X1.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(TemplateError, match="cannot read GDS file"):
        check.read_cell(path)


def test_missing_gds_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "CMLLAT_X1.gds")]) == 1
    assert capsys.readouterr().out.strip() == f"CMLLAT_X1: GDS file {tmp_path / 'CMLLAT_X1.gds'} is missing"


def test_missing_top_cell_fails(copy, tmp_path):
    layout, cell = copy
    cell.name = "OTHER"
    path = tmp_path / "CMLLAT_X1.gds"
    layout.write(str(path))
    with pytest.raises(TemplateError, match=r"CMLLAT_X1: GDS file .* has no cell CMLLAT_X1 \(top cells: OTHER\)"):
        check.read_cell(path)


def test_missing_schematic_fails(copy, tmp_path):
    layout, cell = copy
    cell.name = "NOCELL_X1"
    path = tmp_path / "NOCELL_X1.gds"
    layout.write(str(path))
    with pytest.raises(TemplateError, match=r"NOCELL_X1: cannot read schematic .*NOCELL_X1.spice for its ports"):
        check.check_file(path)


def test_schematic_ports_with_continuation(tmp_path):
    path = tmp_path / "CELL.spice"
    path.write_text("* CELL\n.subckt OTHER A B\n.ends\n.SUBCKT cell D DN\n+ VCC VEE w=1\n.ends\n")
    assert check.ports_from_spice(path, "CELL") == ["D", "DN", "VCC", "VEE"]


def test_schematic_without_the_subckt_fails(tmp_path):
    path = tmp_path / "CELL.spice"
    path.write_text(".subckt OTHER A B\n.ends\n")
    with pytest.raises(TemplateError, match="has no .subckt CELL line"):
        check.ports_from_spice(path, "CELL")


def test_ports_with_two_cells_is_refused(built):
    with pytest.raises(SystemExit) as stop:
        check.main([str(built), str(built), "--ports", "D,DN"])
    assert stop.value.code == 2
