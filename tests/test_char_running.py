from concurrent.futures import Future

import numpy as np
import pytest

from char import measure
from char.__main__ import clock_widths, record, search_folder
from char.plan import FF, NS, PS, SEARCHES, Search, rest_searches, running_clock, running_searches


def done(value):
    future = Future()
    future.set_result(value)
    return future


def pins():
    return {"D": {"constraints": [], "pulse": {}}, "CK": {"constraints": [], "pulse": {}}}


# RUNNING CLOCK
def test_running_clock_ends_on_the_judged_edge():
    start, events = running_clock(0.8 * NS, False, 30 * PS, 40 * PS, 0.6 * NS)
    assert events[-1] == (pytest.approx(0.8 * NS), 0)
    assert [value for _, value in events] == [1, 0, 1, 0, 1, 0]
    assert start == 0
    gaps = np.diff([at for at, _ in events])
    assert gaps == pytest.approx([30 * PS, 40 * PS, 30 * PS, 40 * PS, 30 * PS])


def test_rise_follows_a_low_phase():
    start, events = running_clock(0.8 * NS, True, 30 * PS, 40 * PS, 0.7 * NS)
    assert [value for _, value in events] == [1, 0, 1]
    assert [at for at, _ in events] == pytest.approx([0.73 * NS, 0.76 * NS, 0.8 * NS])
    assert start == 0


def test_clock_with_no_phase_or_after_its_edge_fails():
    with pytest.raises(ValueError):
        running_clock(0.8 * NS, True, 0.0, 40 * PS, 0.3 * NS)
    with pytest.raises(ValueError):
        running_clock(0.2 * NS, True, 30 * PS, 40 * PS, 0.3 * NS)


# RUNNING-CLOCK SEARCHES
def test_flop_clock_runs_at_its_least_high_and_low_widths():
    searches = running_searches("CMLDFFR_X1", {"high": 34 * PS, "low": 39 * PS})
    start, events = searches[0].stimulus(10 * PS)["CK"]
    assert events[-1] == (pytest.approx(0.8 * NS), 1)
    assert events[-1][0] - events[-2][0] == pytest.approx(39 * PS)
    assert events[-2][0] - events[-3][0] == pytest.approx(34 * PS)
    assert events[0][0] >= 0.2 * NS
    assert searches[0].stimulus(10 * PS)["R"] == (1, [(0.1 * NS, 0)])


def test_latch_clock_runs_both_phases_at_its_least_high_width():
    searches = running_searches("CMLLAT_X1", {"high": 28 * PS})
    _, events = searches[0].stimulus(10 * PS)["CK"]
    assert events[-1] == (pytest.approx(0.8 * NS), 0)
    gaps = {round((later - earlier) / PS, 6) for (earlier, _), (later, _) in zip(events, events[1:])}
    assert gaps == {28.0}


def test_running_searches_cover_both_load_ends_and_every_edge():
    searches = running_searches("CMLDFFR_X1", {"high": 34 * PS, "low": 39 * PS})
    found = {(search.kind, search.edge, search.load) for search in searches}
    assert found == {(kind, edge, load) for kind in ("setup_rising", "hold_rising") for edge in ("rise", "fall")
                     for load in (2 * FF, 20 * FF)}
    assert {search.clock for search in searches} == {"running"}


def test_setup_moves_d_before_the_judged_edge_and_hold_after_it():
    searches = running_searches("CMLLAT_X1", {"high": 30 * PS})
    setup = next(search for search in searches if search.kind == "setup_falling" and search.edge == "rise")
    hold = next(search for search in searches if search.kind == "hold_falling" and search.edge == "fall")
    assert setup.stimulus(12 * PS)["D"] == (0, [(pytest.approx(0.788 * NS), 1)])
    assert hold.stimulus(12 * PS)["D"] == (1, [(pytest.approx(0.812 * NS), 0)])
    assert setup.expect == 1 and hold.expect == 1
    assert setup.stand_from is None
    assert hold.stand_from == pytest.approx(0.785 * NS)


def test_rest_searches_judge_the_same_edge_with_ck_held_before_it():
    latch = rest_searches("CMLLAT_X1")
    flop = rest_searches("CMLDFFR_X1")
    assert {(search.load, search.clock) for search in latch + flop} == {(2 * FF, "rest"), (20 * FF, "rest")}
    assert latch[0].stimulus(10 * PS) == {"D": (0, [(pytest.approx(0.79 * NS), 1)]), "CK": (1, [(0.8 * NS, 0)])}
    hold = next(search for search in flop if search.kind == "hold_rising" and search.edge == "fall")
    assert hold.stimulus(10 * PS)["D"] == (1, [(pytest.approx(0.81 * NS), 0)])
    assert hold.stimulus(10 * PS)["CK"] == (0, [(0.3 * NS, 1), (0.55 * NS, 0), (0.8 * NS, 1)])
    assert hold.expect == 1 and hold.stand_from == pytest.approx(0.65 * NS)


def test_running_searches_without_a_high_width_fail():
    with pytest.raises(ValueError):
        running_searches("CMLDFFR_X1", {"low": 39 * PS})
    assert running_searches("CML2CMOS_X1", {}) == []


def test_clock_widths_take_the_clock_pin_only():
    searches = [(search, done(value)) for search, value in
                zip(SEARCHES["CMLDFFR_X1"], range(1, len(SEARCHES["CMLDFFR_X1"]) + 1))]
    widths = clock_widths("CMLDFFR_X1", searches)
    assert set(widths) == {"high", "low"}
    expected = {search.edge: value for (search, _), value in zip(searches, range(1, len(searches) + 1))
                if search.kind == "pulse" and search.pin == "CK"}
    assert widths == expected


def test_every_search_has_a_folder_of_its_own(tmp_path):
    for cell, widths in (("CMLLAT_X1", {"high": 28 * PS}), ("CMLDFFR_X1", {"high": 34 * PS, "low": 39 * PS})):
        searches = SEARCHES[cell] + running_searches(cell, widths)
        folders = [search_folder(tmp_path, search) for search in searches]
        assert len(set(folders)) == len(folders)


# WORST OF SEVERAL SEARCHES
def search(kind="setup_rising", edge="rise", load=2 * FF, clock="rest"):
    return Search("CMLDFFR_X1", "D", "CK", kind, edge, None, 0, 0, 1 * NS, 1, None, load, clock)


def test_record_keeps_the_largest_in_either_order():
    for first, second in ((12 * PS, 16 * PS), (16 * PS, 12 * PS)):
        found = pins()
        record(found, search(clock="rest"), first)
        record(found, search(clock="running"), second)
        assert found["D"]["constraints"] == [{"related": "CK", "type": "setup_rising", "rise": 16 * PS}]


def test_record_keeps_the_least_negative_hold():
    for first, second in ((-9 * PS, -5 * PS), (-5 * PS, -9 * PS)):
        found = pins()
        record(found, search("hold_rising", load=2 * FF), first)
        record(found, search("hold_rising", load=20 * FF), second)
        assert found["D"]["constraints"][0]["rise"] == -5 * PS


def test_record_keeps_edges_and_kinds_apart():
    found = pins()
    record(found, search(edge="rise"), 10 * PS)
    record(found, search(edge="fall"), 14 * PS)
    record(found, search("hold_rising", edge="rise"), -6 * PS)
    record(found, Search("CMLDFFR_X1", "CK", "CK", "pulse", "high", None, 0, 0, 1 * NS, 1), 34 * PS)
    assert found["D"]["constraints"] == [{"related": "CK", "type": "setup_rising", "rise": 10 * PS, "fall": 14 * PS},
                                         {"related": "CK", "type": "hold_rising", "rise": -6 * PS}]
    assert found["CK"]["pulse"] == {"high": 34 * PS}


def test_record_of_a_value_that_is_not_a_number_fails():
    found = pins()
    record(found, search(), 10 * PS)
    with pytest.raises(measure.MeasureError):
        record(found, search(clock="running"), float("nan"))


# R PULSE
def r_pulses():
    return [search for search in SEARCHES["CMLDFFR_X1"] if search.kind == "pulse" and search.pin == "R"]


def test_r_pulse_is_searched_in_every_side_state():
    found = {search.state: search for search in r_pulses()}
    assert set(found) == {"ck0_d0", "ck0_d1", "ck1_d0", "ck1_d1"}
    high = found["ck1_d1"].stimulus(50 * PS)
    assert high["R"][1][-2:] == [(1.0 * NS, 1), (pytest.approx(1.05 * NS), 0)]
    assert [value for _, value in high["CK"][1]] == [1]
    low = found["ck0_d0"].stimulus(50 * PS)
    assert [value for _, value in low["CK"][1]] == [1, 0]
    assert low["D"][1][-1][1] == 0
    for search in found.values():
        assert search.expect == -1
        assert search.stop - (1.0 * NS + search.high) >= 0.3 * NS


def test_record_keeps_the_longest_r_pulse_in_either_order():
    for first, second in ((48.6 * PS, 51.5 * PS), (51.5 * PS, 48.6 * PS)):
        found = {"R": {"constraints": [], "pulse": {}}}
        low, high = r_pulses()[:2]
        record(found, low, first)
        record(found, high, second)
        assert found["R"]["pulse"] == {"high": 51.5 * PS}
