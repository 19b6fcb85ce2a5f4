import gdstk
import pytest

from rules import probes
from rules.probes import Marker, Probe, ProbeError, attribute, judge, parse_lyrdb, read_misses
from rules.table import USED, rule

LIMIT_BOX = (0.0, 0.0, 50.0, 50.0)
PAST_BOX = (50.0, 0.0, 100.0, 50.0)
PAIR = [
    Probe("M1_a", "M1.a", False, 0.16, 0.16, LIMIT_BOX),
    Probe("M1_a", "M1.a", True, 0.16, 0.155, PAST_BOX),
]
CATEGORIES = {"M1.a", "M1.b"}


def verdict(markers, misses=None, categories=CATEGORIES):
    found, strays = attribute(markers, PAIR)
    return judge(PAIR, found, strays, categories, misses or {})


def at_past(check):
    return Marker(check, ((70.0, 20.0), (70.5, 20.0)))


def at_limit(check):
    return Marker(check, ((20.0, 20.0), (20.5, 20.0)))


# VERDICT

def test_past_limit_flagged_by_own_rule_passes():
    rows, failures = verdict([at_past("M1.a"), at_past("M1.a")])
    assert failures == []
    assert rows[0].verdict == "pass"
    assert rows[0].at_limit == "clean"
    assert rows[0].past_limit == "flagged M1.a"


def test_past_limit_flagged_by_other_rule_fails():
    rows, failures = verdict([at_past("M1.b")])
    assert rows[0].verdict == "FAIL"
    assert failures == ["M1_a (M1.a): past its limit it is flagged M1.b"]


def test_past_limit_flagged_by_own_and_other_rule_fails():
    _, failures = verdict([at_past("M1.a"), at_past("M1.b")])
    assert failures == ["M1_a (M1.a): past its limit it is flagged M1.a,M1.b"]


def test_past_limit_not_flagged_fails():
    _, failures = verdict([])
    assert failures == ["M1_a (M1.a): past its limit it is not flagged"]


def test_past_limit_not_flagged_but_listed_is_a_miss():
    rows, failures = verdict([], misses={"M1_a": "the deck does not see it"})
    assert failures == []
    assert rows[0].verdict == "listed miss"


def test_at_limit_flagged_fails():
    _, failures = verdict([at_limit("M1.b"), at_past("M1.a")])
    assert failures == ["M1_a (M1.a): at its limit it is flagged M1.b"]


def test_listed_miss_that_no_longer_misses_fails():
    rows, failures = verdict([at_past("M1.a")], misses={"M1_a": "the deck does not see it"})
    assert rows[0].verdict.startswith("FAIL")
    assert len(failures) == 1 and "now flags it correctly" in failures[0]


def test_listed_miss_without_probe_fails():
    _, failures = verdict([at_past("M1.a")], misses={"M9_a": "stale"})
    assert failures == ["M9_a is listed as a miss but has no probe"]


def test_marker_outside_every_probe_fails():
    _, failures = verdict([at_past("M1.a"), Marker("M1.a", ((120.0, 20.0), (120.5, 20.0)))])
    assert failures == ["marker of M1.a at (120.0, 20.0) lies in no probe"]


def test_marker_across_two_probes_fails():
    _, failures = verdict([at_past("M1.a"), Marker("M1.a", ((49.0, 20.0), (51.0, 20.0)))])
    assert len(failures) == 1 and "lies in no probe" in failures[0]


def test_rule_the_deck_never_ran_fails():
    _, failures = verdict([at_past("M1.a")], categories={"M1.b"})
    assert failures == ["M1_a (M1.a): the deck reported no rule M1.a at all"]


# REPORT DATABASE

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.a</name><categories></categories></category>
  <category><name>M1.b</name><categories></categories></category>
 </categories>
 <cells><cell><name>RULE_PROBES</name></cell></cells>
 <items>
  <item><category>'M1.a'</category><cell>RULE_PROBES</cell><values><value>edge-pair: (70,20;70,21)/(70.155,21;70.155,20)</value></values></item>
  <item><category>'M1.b'</category><cell>RULE_PROBES</cell><values><value>polygon: (1,2;1,3;2,3;2,2)</value></values></item>
 </items>
</report-database>
"""


def test_report_database_is_read(tmp_path):
    path = tmp_path / "probes.lyrdb"
    path.write_text(LYRDB)
    categories, markers = parse_lyrdb(path)
    assert categories == {"M1.a", "M1.b"}
    assert markers[0] == Marker("M1.a", ((70.0, 20.0), (70.0, 21.0), (70.155, 21.0), (70.155, 20.0)))
    assert markers[1].check == "M1.b" and len(markers[1].points) == 4


def test_missing_report_database_fails(tmp_path):
    with pytest.raises(ProbeError, match="wrote no report database"):
        parse_lyrdb(tmp_path / "absent.lyrdb")


def test_garbled_report_database_fails(tmp_path):
    path = tmp_path / "probes.lyrdb"
    path.write_text(LYRDB[: len(LYRDB) // 2])
    with pytest.raises(ProbeError, match="not valid XML"):
        parse_lyrdb(path)
    path.write_text("<report-database><items></items></report-database>")
    with pytest.raises(ProbeError, match="no categories or items"):
        parse_lyrdb(path)


def test_marker_in_another_cell_fails(tmp_path):
    path = tmp_path / "probes.lyrdb"
    path.write_text(LYRDB.replace("<cell>RULE_PROBES</cell><values><value>polygon", "<cell>SUB</cell><values><value>polygon"))
    with pytest.raises(ProbeError, match="M1.b marker in cell 'SUB'"):
        parse_lyrdb(path)


def test_marker_without_position_fails(tmp_path):
    path = tmp_path / "probes.lyrdb"
    path.write_text(LYRDB.replace("polygon: (1,2;1,3;2,3;2,2)", "float: 0.5"))
    with pytest.raises(ProbeError, match="without rule or position"):
        parse_lyrdb(path)


def test_misses_list_is_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("library:probe:V1_c flagged V1.c and V1.c1\n\nplesiosync:routed no block yet\n"
                    "library:probe:Vn_c flagged V2.c and V2.c1\n")
    assert read_misses(path) == {"V1_c": "flagged V1.c and V1.c1", "Vn_c": "flagged V2.c and V2.c1"}
    path.write_text("library:probe:V1_c\n")
    with pytest.raises(ProbeError, match="without the reason"):
        read_misses(path)
    with pytest.raises(ProbeError, match="cannot read"):
        read_misses(tmp_path / "absent.txt")


def test_project_misses_name_probed_rules():
    assert set(read_misses()) <= set(probes.probed_rules())


def test_deck_without_python_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(ProbeError, match="PYTHON_EXE is not set"):
        probes.run_deck(tmp_path / "probes.gds", tmp_path / "drc", 1)


# PROBE LAYOUT

def rectangles(cell):
    shapes = []
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert len(polygon.points) == 4
        shapes.append((polygon.layer, polygon.datatype, tuple(round(value * 1000) for value in (x0, y0, x1, y1))))
    return shapes


def test_every_rule_has_two_probes():
    _, built = probes.build()
    names = [name for name in USED if name != "grid"]
    assert sorted(probe.rule for probe in built) == sorted(names * 2)
    for name in names:
        pair = [probe for probe in built if probe.rule == name]
        assert sorted(probe.past for probe in pair) == [False, True]
        assert pair[0].check == probes.SPECS[name][0]


def test_probes_step_one_grid_past_the_limit():
    grid = round(rule("grid") * 1000)
    for name in probes.probed_rules():
        limit_cell, past_cell = gdstk.Cell("limit"), gdstk.Cell("past")
        limit_value = probes.draw(limit_cell, name, False)
        past_value = probes.draw(past_cell, name, True)
        assert limit_value == rule(name)

        area_width = probes.SPECS[name][3]
        assert abs(abs(past_value - limit_value) - rule("grid") * (area_width or 1.0)) < 1e-9, name

        limit_shapes, past_shapes = rectangles(limit_cell), rectangles(past_cell)
        assert [shape[:2] for shape in limit_shapes] == [shape[:2] for shape in past_shapes], name
        steps = {abs(a - b) for first, second in zip(limit_shapes, past_shapes) for a, b in zip(first[2], second[2])}
        assert steps == {0, grid}, name


def test_probes_stay_apart():
    library, built = probes.build()
    margin = rule("LU_b") / 2
    for polygon in library.cells[0].polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        owners = [
            probe for probe in built
            if probe.box[0] + margin <= x0 and x1 <= probe.box[2] - margin
            and probe.box[1] + margin <= y0 and y1 <= probe.box[3] - margin
        ]
        assert len(owners) == 1, (x0, y0)
