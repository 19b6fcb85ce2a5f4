from pathlib import Path

import numpy as np
import pytest

from benches import clocked, command
from char.plan import FF, NS, PS

CASES = Path(__file__).parent / "cases"
LIBERTY = CASES / "clocked.lib"


# TOLERANCE
def test_tolerance_is_two_picoseconds_up_to_forty():
    assert clocked.tolerance(40 * PS) == pytest.approx(2 * PS)
    assert clocked.tolerance(39 * PS) == pytest.approx(2 * PS)
    assert clocked.tolerance(41 * PS) == pytest.approx(2.05 * PS)
    assert clocked.tolerance(-41 * PS) == pytest.approx(2.05 * PS)


def test_cases_move_d_at_the_liberty_value_plus_the_tolerance():
    values = clocked.constraints(LIBERTY, "CMLLAT_X1")
    found = {(case.kind, case.value, case.load): case.offset for case in clocked.cases(values)}
    assert len(found) == 12
    assert found[("setup", 1, 2 * FF)] == pytest.approx(18 * PS)
    assert found[("setup", 0, 20 * FF)] == pytest.approx(42 * PS)
    assert found[("hold", 1, 8 * FF)] == pytest.approx(-2 * PS)
    assert found[("hold", 0, 8 * FF)] == pytest.approx(39.375 * PS)


# LIBERTY
def test_constraints_by_kind_and_d_value():
    values = clocked.constraints(LIBERTY, "CMLLAT_X1")
    assert values[("setup", 1)] == pytest.approx(16 * PS)
    assert values[("setup", 0)] == pytest.approx(40 * PS)
    assert values[("hold", 1)] == pytest.approx(-4 * PS)
    assert values[("hold", 0)] == pytest.approx(37.5 * PS)


def test_flop_constraints_hold_recovery_and_removal_of_r():
    values = clocked.constraints(LIBERTY, "CMLDFFR_X1")
    assert set(values) == {("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0), ("recovery", 0), ("removal", 0)}
    assert values[("hold", 0)] == pytest.approx(-9 * PS)
    assert values[("recovery", 0)] == pytest.approx(-4 * PS)
    assert values[("removal", 0)] == pytest.approx(7.5 * PS)
    found = {(case.kind, case.value, case.load): case.offset for case in clocked.cases(values)}
    assert len(found) == 18
    assert found[("recovery", 0, 2 * FF)] == pytest.approx(-2 * PS)
    assert found[("removal", 0, 20 * FF)] == pytest.approx(9.5 * PS)


def test_missing_constraint_cell_or_file_fails(tmp_path):
    text = LIBERTY.read_text()
    start = text.index("      timing () {\n        related_pin : \"CK\";\n        timing_type : recovery_rising;")
    end = text.index("      timing () {\n        related_pin : \"CK\";\n        timing_type : removal_rising;")
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:start] + text[end:])
    with pytest.raises(clocked.BenchError, match="no recovery of R"):
        clocked.constraints(cut, "CMLDFFR_X1")
    cut.write_text(text.replace("timing_type : hold_falling;", "timing_type : nokit_falling;"))
    with pytest.raises(clocked.BenchError, match="no hold of D"):
        clocked.constraints(cut, "CMLLAT_X1")
    with pytest.raises(clocked.BenchError, match="no cell"):
        clocked.constraints(LIBERTY, "CML2CMOS_X1")
    with pytest.raises(clocked.BenchError, match="no Liberty"):
        clocked.constraints(tmp_path / "none.lib", "CMLLAT_X1")


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.read_text().rsplit("}", 3)[0])
    with pytest.raises(clocked.BenchError):
        clocked.constraints(garbled, "CMLLAT_X1")


# STIMULUS AND JUDGEMENT
def test_setup_moves_d_before_the_judged_edge_and_hold_after_it():
    setup = clocked.stimulus("CMLDFFR_X1", clocked.Case("setup", 1, 8 * FF, 12 * PS))
    hold = clocked.stimulus("CMLDFFR_X1", clocked.Case("hold", 0, 8 * FF, -3 * PS))
    assert setup["D"] == (0, [(pytest.approx(0.788 * NS), 1)])
    assert hold["D"] == (1, [(pytest.approx(0.797 * NS), 0)])
    assert setup["CK"][1][-1] == (pytest.approx(0.8 * NS), 1)
    assert setup["R"] == (1, [(0.1 * NS, 0)])
    latch = clocked.stimulus("CMLLAT_X1", clocked.Case("setup", 0, 8 * FF, 12 * PS))
    assert latch["CK"][1][-1] == (pytest.approx(0.8 * NS), 0)
    assert "R" not in latch


def test_recovery_releases_r_before_the_edge_and_removal_after_it():
    recovery = clocked.stimulus("CMLDFFR_X1", clocked.Case("recovery", 0, 8 * FF, 10 * PS))
    removal = clocked.stimulus("CMLDFFR_X1", clocked.Case("removal", 0, 8 * FF, 10 * PS))
    assert recovery["R"] == (1, [(pytest.approx(0.79 * NS), 0)])
    assert removal["R"] == (1, [(pytest.approx(0.81 * NS), 0)])
    assert recovery["D"] == (1, [])
    assert clocked.search_of("CMLDFFR_X1", clocked.Case("recovery", 0, 8 * FF, 0)).expect == 1
    kept = clocked.search_of("CMLDFFR_X1", clocked.Case("removal", 0, 8 * FF, 0))
    assert kept.expect == -1
    assert kept.stand_from == pytest.approx(0.775 * NS)


def test_hold_judges_the_old_value_from_half_a_phase_before_the_edge():
    search = clocked.search_of("CMLLAT_X1", clocked.Case("hold", 1, 8 * FF, 0.0))
    assert search.expect == -1
    assert search.stand_from == pytest.approx(0.775 * NS)
    assert clocked.search_of("CMLLAT_X1", clocked.Case("setup", 1, 8 * FF, 0.0)).expect == 1


def test_margin_is_signed_by_the_expected_side_where_the_case_is_judged():
    waves = {"time": np.array([0.0, clocked.STOP - 2 * PS, clocked.STOP]), "q": np.array([2.4, 2.45, 2.0]),
             "qn": np.array([2.1, 2.12, 2.12])}
    assert command.margin(waves, clocked.search_of("CMLLAT_X1", clocked.Case("setup", 1, 0, 0))) == \
        pytest.approx(0.33)
    assert command.margin(waves, clocked.search_of("CMLLAT_X1", clocked.Case("setup", 0, 0, 0))) == \
        pytest.approx(-0.33)


def test_figures_take_the_least_margin_in_either_order():
    first = clocked.Case("setup", 1, 2 * FF, 0)
    second = clocked.Case("setup", 0, 2 * FF, 0)
    hold = clocked.Case("hold", 1, 2 * FF, 0)
    results = [(first, True, 0.30), (second, False, -0.20), (hold, True, 0.33)]
    for order in (results, results[::-1]):
        found = clocked.figures("CMLLAT_X1", order)
        assert found["setup_ok"] == 0
        assert found["setup_margin_v"] == pytest.approx(-0.20)
        assert found["hold_ok"] == 1
        assert found["hold_margin_v"] == pytest.approx(0.33)


def test_figures_without_a_kind_fail():
    with pytest.raises(clocked.BenchError, match="no hold"):
        clocked.figures("CMLLAT_X1", [(clocked.Case("setup", 1, 2 * FF, 0), True, 0.3)])
    with pytest.raises(clocked.BenchError, match="no recovery"):
        clocked.figures("CMLDFFR_X1", [(clocked.Case(kind, 1, 2 * FF, 0), True, 0.3) for kind in ("setup", "hold")])


def test_netlist_of_another_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt CML2CMOS_X1 A AN Y VCC VEE VDD VBIAS\n.ends\n")
    with pytest.raises(clocked.BenchError, match="not a cell of this bench"):
        clocked.run(tmp_path, other, tmp_path / "header.spice", "tt", 3.3)


def test_report_gives_q_minus_qn_as_simulated():
    setup = clocked.Case("setup", 1, 2 * FF, 12 * PS)
    hold = clocked.Case("hold", 1, 2 * FF, -2 * PS)
    values = {("setup", 1): 10 * PS, ("hold", 1): -4 * PS}
    found, lines = clocked.report("CMLLAT_X1", values, [(setup, True, 0.33), (hold, True, 0.31)])
    assert found["setup_margin_v"] == pytest.approx(0.33)
    assert "Q - QN +0.3300 V, works" in lines[0]
    assert "Q - QN -0.3100 V, works" in lines[1]
