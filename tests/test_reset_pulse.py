from pathlib import Path

import numpy as np
import pytest

from benches import reset_pulse
from benches.clocked import BenchError
from char.plan import NS, PS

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
def test_every_state_sets_q_then_pulses_r_at_one_nanosecond():
    assert set(reset_pulse.STATES) == {(1, 1), (1, 0), (0, 1), (0, 0)}
    high = reset_pulse.stimulus(1, 1, 51 * PS)
    assert high["R"] == (1, [(0.2 * NS, 0), (1.0 * NS, 1), (pytest.approx(1.051 * NS), 0)])
    assert high["CK"] == (0, [(0.5 * NS, 1)])
    assert high["D"] == (1, [])
    low = reset_pulse.stimulus(0, 0, 51 * PS)
    assert low["CK"] == (0, [(0.5 * NS, 1), (0.75 * NS, 0)])
    assert low["D"] == (1, [(0.85 * NS, 0)])


# JUDGEMENT
class Stub:
    vdd = 3.3

    def swing(self, pin, vdd):
        return 2.0, 2.4


def waves(before, after):
    time = np.array([0.0, reset_pulse.PULSE - reset_pulse.SLEW, reset_pulse.PULSE, reset_pulse.STOP - 5 * PS,
                     reset_pulse.STOP])
    return {"time": time, "q": np.array([2.2, 2.2 + before / 2, 2.2, 2.2 + after / 2, 2.2 + after / 2]),
            "qn": np.array([2.2, 2.2 - before / 2, 2.2, 2.2 - after / 2, 2.2 - after / 2])}


def run_with(monkeypatch, found):
    monkeypatch.setattr(reset_pulse, "transient", lambda *args, **kwargs: "")
    monkeypatch.setattr(reset_pulse.sim, "run", lambda deck, folder, names: found)
    return reset_pulse.run_state(Stub(), Stub(), [], 1, 1, 51 * PS, Path("unused"))


def test_a_state_resets_when_q_ends_low(monkeypatch):
    works, value = run_with(monkeypatch, waves(0.35, -0.35))
    assert works
    assert value == pytest.approx(0.35)
    works, value = run_with(monkeypatch, waves(0.35, 0.35))
    assert not works
    assert value == pytest.approx(-0.35)


def test_a_state_that_does_not_set_q_first_fails(monkeypatch):
    with pytest.raises(BenchError, match="before the pulse"):
        run_with(monkeypatch, waves(0.09, -0.35))
    works, _ = run_with(monkeypatch, waves(0.11, -0.35))
    assert works


def test_figures_take_the_least_margin_in_either_order():
    results = [(1, 1, False, -0.3), (1, 0, True, 0.33), (0, 1, True, 0.31), (0, 0, True, 0.34)]
    for order in (results, results[::-1]):
        found = reset_pulse.figures(order)
        assert found == {"pulse_ok": 0, "pulse_margin_v": pytest.approx(-0.3)}
    assert reset_pulse.figures([(ck, d, True, 0.3) for ck, d in reset_pulse.STATES])["pulse_ok"] == 1


def test_a_missing_state_fails():
    with pytest.raises(BenchError, match="3 of 4"):
        reset_pulse.figures([(1, 1, True, 0.3), (1, 0, True, 0.3), (0, 1, True, 0.3)])


def test_netlist_of_another_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS\n.ends\n")
    with pytest.raises(BenchError, match="not a cell of this bench"):
        reset_pulse.run(tmp_path, other, tmp_path / "header.spice", "tt", 3.3)


def test_report_gives_q_minus_qn_as_simulated():
    results = [(ck, d, True, 0.33) for ck, d in reset_pulse.STATES]
    found, lines = reset_pulse.report(48.59 * PS, 51.02 * PS, results)
    assert found["pulse_ok"] == 1
    assert len(lines) == 4
    assert "CK=1 D=1" in lines[0]
    assert "Q - QN -0.3300 V, works" in lines[0]
