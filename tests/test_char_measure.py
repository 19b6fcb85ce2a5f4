import math

import numpy as np
import pytest

from char import measure
from char.characterise import LEAST_SWING, bounded, judge, output_edge, slowest
from char.plan import PS, Edge, Group, Search

TIME = np.linspace(0, 1e-9, 1001)
SETTLE = Group.settle


def ramp(start, length, low, high):
    """A straight ramp from low to high over length, beginning at start."""
    return low + (high - low) * np.clip((TIME - start) / length, 0, 1)


# CROSSINGS AND EDGES
def test_crossing_is_interpolated():
    wave = ramp(100 * PS, 100 * PS, 0.0, 1.0)
    assert measure.crossing(TIME, wave, 0.5, True) == pytest.approx(150 * PS)
    assert measure.crossing(TIME, 1 - wave, 0.5, False) == pytest.approx(150 * PS)


def test_crossing_in_the_wrong_sense_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, ramp(100 * PS, 100 * PS, 0.0, 1.0), 0.5, False)


def test_crossing_before_the_window_is_not_taken():
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, ramp(100 * PS, 100 * PS, 0.0, 1.0), 0.5, True, after=200 * PS)


def test_garbled_waveform_fails():
    wave = ramp(100 * PS, 100 * PS, 0.0, 1.0)
    wave[400] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, wave, 0.5, True)
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME[:1], wave[:1], 0.5, True)


def test_edge_gives_threshold_time_and_transition():
    middle, transition = measure.edge(TIME, ramp(200 * PS, 100 * PS, 2.1, 2.45), 2.1, 2.45, True, 0, 0.5, 0.2, 0.8)
    assert middle == pytest.approx(250 * PS)
    assert transition == pytest.approx(60 * PS)
    middle, transition = measure.edge(TIME, ramp(200 * PS, 50 * PS, 2.45, 2.1), 2.1, 2.45, False, 0, 0.5, 0.2, 0.8)
    assert middle == pytest.approx(225 * PS)
    assert transition == pytest.approx(30 * PS)


def test_output_edge_on_its_own_levels():
    wave = ramp(500 * PS, 100 * PS, 2.13, 2.47)
    middle, transition = output_edge(TIME, wave, Edge("Q", True, 500 * PS), SETTLE)
    assert middle == pytest.approx(550 * PS)
    assert transition == pytest.approx(60 * PS)


def test_output_edge_that_hardly_moves_fails():
    wave = ramp(500 * PS, 100 * PS, 2.13, 2.13 + LEAST_SWING * 0.9)
    with pytest.raises(measure.MeasureError):
        output_edge(TIME, wave, Edge("Q", True, 500 * PS), SETTLE)


def test_value_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at(TIME, TIME, 2e-9)


def test_integral_of_a_step():
    wave = np.where(TIME > 500 * PS, 2e-3, 1e-3)
    assert measure.integral(TIME, wave, 400 * PS, 600 * PS) == pytest.approx(3e-3 * 100 * PS, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, wave, 600 * PS, 400 * PS)


# WORST PICKS
def test_worst_takes_the_largest_in_both_orders():
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == 3.0
    assert measure.worst([1.0, 3.0], larger=False) == 1.0
    assert measure.worst([3.0, 1.0], larger=False) == 1.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, math.nan])


def run(delay, transition, side):
    return {"side": side, "edges": [{"delay": delay, "transition": transition, "supply_charge": 0.0}]}


def test_slowest_side_state_in_both_orders():
    fast, slow = run(40 * PS, 60 * PS, "CK=0"), run(50 * PS, 55 * PS, "CK=1")
    assert slowest([fast, slow], 0)["side"] == "CK=1"
    assert slowest([slow, fast], 0)["side"] == "CK=1"
    with pytest.raises(measure.MeasureError):
        slowest([], 0)


# TABLE BOUNDS
def test_table_inside_its_bounds():
    rows = [[10 * PS, 20 * PS], [30 * PS, SETTLE]]
    assert bounded("delay", rows, 0, SETTLE) == rows


def test_table_with_one_point_past_its_bound_fails():
    with pytest.raises(measure.MeasureError):
        bounded("delay", [[10 * PS, 20 * PS], [30 * PS, SETTLE + 1 * PS]], 0, SETTLE)
    with pytest.raises(measure.MeasureError):
        bounded("delay", [[10 * PS, -1 * PS]], 0, SETTLE)


# SEARCH JUDGEMENT
# Q and QN sit at VCC - 0.83 and VCC - 1.17; the middle of the levels is VCC - 0.96.
VCC = 3.3
MIDDLE = VCC - 0.96


def search(expect, stand_from=None):
    return Search("CELL", "D", "CK", "hold_rising", "rise", None, 0, 0, 1e-9, expect, stand_from)


def held(bump):
    """Q held high and QN low, with QN bumped up by bump at 600 ps."""
    q = np.full(TIME.size, VCC - 0.83)
    qn = np.full(TIME.size, VCC - 1.17) + bump * np.exp(-((TIME - 600 * PS) / (10 * PS)) ** 2)
    return {"time": TIME, "q": q, "qn": qn}


def test_standing_output_just_inside_the_middle_works():
    assert judge(held(0.20), search(1, 300 * PS), MIDDLE)


def test_standing_output_just_past_the_middle_fails():
    assert not judge(held(0.22), search(1, 300 * PS), MIDDLE)


def test_switching_output_is_judged_at_the_end_only():
    assert judge(held(0.22), search(1), MIDDLE)


def test_wrong_or_undecided_end_fails():
    assert not judge(held(0.0), search(-1), MIDDLE)
    waves = held(0.0)
    waves["qn"] = waves["q"] - LEAST_SWING * 0.5
    assert not judge(waves, search(1), MIDDLE)
