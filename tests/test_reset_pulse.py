from pathlib import Path

import numpy as np
import pytest

from benches import command, reset_pulse
from benches.command import BenchError
from char.plan import CLEAR_AT, DEFAULT_SLEW, PS

LIBERTY = Path(__file__).parent / "cases" / "reset_pulse.lib"


# LIBERTY
def test_least_pulse_of_r():
    assert reset_pulse.least_pulse(LIBERTY) == pytest.approx(48.59 * PS)


def test_missing_width_cell_or_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no min_pulse_width_high on R"):
        reset_pulse.least_pulse(LIBERTY, "CMLLAT_X1")
    with pytest.raises(BenchError, match="no cell"):
        reset_pulse.least_pulse(LIBERTY, "CML2CMOS_X1")
    with pytest.raises(BenchError, match="no Liberty"):
        reset_pulse.least_pulse(tmp_path / "none.lib")


def test_garbled_liberty_or_width_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.read_text().rsplit("}", 3)[0])
    with pytest.raises(BenchError):
        reset_pulse.least_pulse(garbled)
    garbled.write_text(LIBERTY.read_text().replace("0.04859", "nokit"))
    with pytest.raises(BenchError):
        reset_pulse.least_pulse(garbled)


# STIMULUS
def states():
    return {search.state: search for search in reset_pulse.PULSES}


def test_the_bench_runs_the_characterisers_four_r_pulse_searches():
    assert set(states()) == {"ck0_d0", "ck0_d1", "ck1_d0", "ck1_d1"}
    assert all(search.kind == "pulse" and search.pin == "R" and search.expect == -1 for search in reset_pulse.PULSES)


# JUDGEMENT
class Stub:
    vdd = 3.3

    def swing(self, pin, vdd):
        return 2.0, 2.4


def waves(before, after, stop):
    time = np.array([0.0, CLEAR_AT - DEFAULT_SLEW, CLEAR_AT, stop - 5 * PS, stop])
    return {"time": time, "q": np.array([2.2, 2.2 + before / 2, 2.2, 2.2 + after / 2, 2.2 + after / 2]),
            "qn": np.array([2.2, 2.2 - before / 2, 2.2, 2.2 - after / 2, 2.2 - after / 2])}


def run_with(monkeypatch, before, after):
    search = states()["ck1_d1"]
    monkeypatch.setattr(command, "run_state", lambda *args: waves(before, after, search.stop))
    bench = command.Bench("CMLDFFR_X1", Stub(), Stub(), [], Path("unused.lib"))
    return reset_pulse.run_state(bench, search, 51 * PS, Path("unused"))


def test_a_state_resets_when_q_ends_low(monkeypatch):
    works, value = run_with(monkeypatch, 0.35, -0.35)
    assert works
    assert value == pytest.approx(0.35)
    works, value = run_with(monkeypatch, 0.35, 0.35)
    assert not works
    assert value == pytest.approx(-0.35)


def test_a_state_that_does_not_set_q_first_fails(monkeypatch):
    with pytest.raises(BenchError, match="before the pulse"):
        run_with(monkeypatch, 0.09, -0.35)
    works, _ = run_with(monkeypatch, 0.11, -0.35)
    assert works


def every(works, value=0.3):
    return [(search, works, value) for search in reset_pulse.PULSES]


def test_figures_take_the_least_margin_in_either_order():
    pulses = reset_pulse.PULSES
    results = [(pulses[0], False, -0.3), (pulses[1], True, 0.33), (pulses[2], True, 0.31), (pulses[3], True, 0.34)]
    for order in (results, results[::-1]):
        found = reset_pulse.figures(order, every(False))
        assert found["pulse_ok"] == 0
        assert found["pulse_margin_v"] == pytest.approx(-0.3)
    assert reset_pulse.figures(every(True), every(False))["pulse_ok"] == 1


def test_a_shorter_pulse_must_leave_q_at_one_in_some_state():
    assert reset_pulse.figures(every(True), every(True))["short_ok"] == 0
    shorter = every(True)
    shorter[-1] = (shorter[-1][0], False, -0.3)
    for order in (shorter, shorter[::-1]):
        assert reset_pulse.figures(every(True), order)["short_ok"] == 1


def test_a_missing_state_fails():
    with pytest.raises(BenchError, match="3 of 4 states were run with the longer"):
        reset_pulse.figures(every(True)[:3], every(False))
    with pytest.raises(BenchError, match="3 of 4 states were run with the shorter"):
        reset_pulse.figures(every(True), every(False)[1:])


def test_netlist_of_another_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS\n.ends\n")
    with pytest.raises(BenchError, match="not a cell of this bench"):
        reset_pulse.run(tmp_path, other, tmp_path / "header.spice", "tt", 3.3)


def test_report_gives_q_minus_qn_as_simulated():
    widths = {"longer": 51.02 * PS, "shorter": 46.16 * PS}
    found, lines = reset_pulse.report(48.59 * PS, widths, {"longer": every(True, 0.33), "shorter": every(False, -0.3)})
    assert found == {"pulse_ok": 1, "pulse_margin_v": pytest.approx(0.33), "short_ok": 1}
    assert len(lines) == 8
    assert "ck0_d0, 8 fF: Liberty 48.590 ps, pulse 51.020 ps, Q - QN -0.3300 V, resets" in lines[0]
    assert "pulse 46.160 ps, Q - QN +0.3000 V, stays at 1" in lines[4]
