import re
import subprocess
from pathlib import Path

import pytest

from char import libparse, sim

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "tt" / "plesiosync_tt.lib"
VCC = 3.3
FIGURE = re.compile(r"^(\w+)\s+=\s+([-+\d.eE]+)", re.M)


def cell(name):
    return libparse.parse(LIBERTY.read_text()).one("cell", name)


def entry(pin, related, kind, slew, load):
    """A table entry of the committed tt Liberty at one slew (ns) and load (fF)."""
    for group in pin.find("timing") + pin.find("internal_power"):
        if group.attributes.get("related_pin") != related:
            continue
        for table in group.find(kind):
            row = libparse.index(table, 1).index(slew)
            column = libparse.index(table, 2).index(load)
            return libparse.values(table)[row][column]
    raise AssertionError(f"no {kind} from {related}")


# ENERGY BY HAND
# CMLLAT_X1 at tt (doc/CMLLAT_X1.md): tail 0.41 mA; output followers 2.469 V and 2.123 V over 7.08 kohm;
# shift followers at CK - VBE (2.45 - 0.85 V and 2.10 - 0.85 V) over 4.8 kohm.
LATCH_CURRENT = 0.41e-3 + 2.469 / 7.08e3 + 2.123 / 7.08e3 + 1.60 / 4.8e3 + 1.25 / 4.8e3


def test_latch_energy_per_edge_pair_is_the_loads_cv2():
    """A current switch draws the same supply current in both states, so a D cycle above leakage is only the
    charge that signoff's definition takes off: C VCC^2 for Q and for QN, each rising once."""
    q = cell("CMLLAT_X1").one("pin", "Q")
    load = 20.0
    found = entry(q, "D", "rise_power", 0.03, load) + entry(q, "D", "fall_power", 0.03, load)
    hand = -2 * load * VCC ** 2
    assert found == pytest.approx(hand, rel=0.1)


def test_latch_energy_over_a_period_from_its_currents():
    """Leakage over 1 ns, Q's internal energy of a D cycle and the loads' switching energy that a power tool adds
    (half C VCC^2 for each of four output edges) against the tail and follower currents over the period."""
    latch = cell("CMLLAT_X1")
    q = latch.one("pin", "Q")
    load, period = 20.0, 1e-9
    internal = (entry(q, "D", "rise_power", 0.03, load) + entry(q, "D", "fall_power", 0.03, load)) * 1e-15
    switching = 4 * 0.5 * load * 1e-15 * VCC ** 2
    leakage = float(latch.attributes["cell_leakage_power"]) * 1e-6
    liberty_energy = leakage * period + internal + switching
    assert liberty_energy == pytest.approx(LATCH_CURRENT * VCC * period, rel=0.03)


# Two latch tails and the reset tail (four tails of 0.397 mA), four output followers, two shift followers and the
# cascode's divider, from doc/CMLDFFR_X1.md. While R is asserted, Q and the master's output sit two swings low
# (1.80 V at tt) instead of one.
def flop_current(reset):
    low = 1.80 if reset else 2.12
    return 4 * 0.397e-3 + 2 * (2.47 + low) / 7.08e3 + (1.644 + 1.294) / 4.8e3 + 3.3 / 20.4e3


@pytest.mark.parametrize("name", ["CMLLAT_X1", "CMLDFFR_X1"])
def test_leakage_is_the_tail_and_follower_current(name):
    """signoff cannot compare these (signoff/pending), so the sum of the cell's currents stands in."""
    for state in cell(name).find("leakage_power"):
        when = state.attributes["when"]
        current = LATCH_CURRENT if name == "CMLLAT_X1" else flop_current(when.startswith("R"))
        assert float(state.attributes["value"]) * 1e-6 == pytest.approx(current * VCC, rel=0.03), when


# CML2CMOS_X1 at tt: the switch tail (0.519 V over 1.355 kohm), the followers (3.3 - 0.818 V and 3.3 - 0.519 -
# 0.810 V over 9.75 kohm) and the cascode divider (20.28 kohm). On VDD the pair's tail I flows once with A high
# (XM5) and twice with A low (XM7 and XM8), so the VCC part is the A-high state less the difference of the states.
CONVERTER_VCC_CURRENT = 0.519 / 1.355e3 + (3.3 - 0.818) / 9.75e3 + (3.3 - 0.519 - 0.810) / 9.75e3 + 3.3 / 20.28e3


def test_converter_leakage_on_vcc_is_its_switch_and_follower_current():
    """signoff counts the fixture in this cell's leakage too (signoff/pending), so the hand sum stands in."""
    states = {state.attributes["when"]: float(state.attributes["value"]) * 1e-6
              for state in cell("CML2CMOS_X1").find("leakage_power")}
    tail_on_vdd = states["!A"] - states["A"]
    assert 0 < tail_on_vdd < 0.2e-3 * 1.2
    assert states["A"] - tail_on_vdd == pytest.approx(CONVERTER_VCC_CURRENT * VCC, rel=0.05)


# RESET ARC BY A SECOND SIMULATION
# tests/cases/reset_arc.spice is a deck of its own on the extracted netlist, measured by ngspice: R rises with Q
# high in the slowest side state, CK high and D low.
@pytest.fixture(scope="module")
def reset_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset")
    corner = sim.corners()["tt"]
    body = (ROOT / "tests" / "cases" / "reset_arc.spice").read_text()
    title, rest = body.split("\n", 1)
    text = "\n".join([title, corner.header(), sim.netlists(["CMLDFFR_X1", "BIASREF_X1"]), rest])
    (folder / "run.sp").write_text(text)
    sim.spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(FIGURE.findall(result.stdout))
    for name in ("reset_q", "reset_qn"):
        assert name in found, result.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_reset_arcs_in_the_liberty():
    flop = cell("CMLDFFR_X1")
    clear = next(timing for timing in flop.one("pin", "Q").find("timing")
                 if timing.attributes["related_pin"] == "R")
    preset = next(timing for timing in flop.one("pin", "QN").find("timing")
                  if timing.attributes["related_pin"] == "R")
    assert (clear.attributes["timing_type"], clear.attributes["timing_sense"]) == ("clear", "negative_unate")
    assert (preset.attributes["timing_type"], preset.attributes["timing_sense"]) == ("preset", "positive_unate")
    assert [group.kind for group in clear.groups] == ["cell_fall", "fall_transition"]
    assert [group.kind for group in preset.groups] == ["cell_rise", "rise_transition"]


def test_reset_delays_against_a_second_simulation(reset_run):
    """Q falls and QN rises after R rises, within 10 % of the tables at 30 ps and 8 fF."""
    flop = cell("CMLDFFR_X1")
    assert reset_run["reset_q"] == pytest.approx(entry(flop.one("pin", "Q"), "R", "cell_fall", 0.03, 8.0) * 1e-9,
                                                 rel=0.1)
    assert reset_run["reset_qn"] == pytest.approx(entry(flop.one("pin", "QN"), "R", "cell_rise", 0.03, 8.0) * 1e-9,
                                                  rel=0.1)
    assert reset_run["q_after"] < reset_run["q_before"] - 0.3
    assert reset_run["qn_after"] > reset_run["qn_before"] + 0.3
