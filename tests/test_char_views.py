import numpy as np
import pytest

from char import deck, liberty, libparse, sim, specify
from char.characterise import ENERGY_WINDOW, capacitances, energy
from char.plan import FF, GRID, NS, PS, Edge, Group

CORNER = sim.Corner("tt", "tt", 3.3, 27.0)
TIME = np.linspace(0, 1e-9, 1001)


# DRIVER WAVEFORM
def test_ramp_spans_the_slew_over_the_slew_thresholds():
    points = deck.ramp_points([(500 * PS, 1)], 2.1, 2.45, 30 * PS, 0)
    assert points == [(0.0, 2.1), (pytest.approx(475 * PS), 2.1), (pytest.approx(525 * PS), pytest.approx(2.45))]


def test_pulse_narrower_than_its_ramps_stays_short():
    points = deck.ramp_points([(500 * PS, 1), (520 * PS, 0)], 0.0, 1.0, 30 * PS, 0)
    assert max(volts for _, volts in points) == pytest.approx(0.4)
    assert points[-1][1] == pytest.approx(0.0)


def test_edge_before_the_run_fails():
    with pytest.raises(sim.SimError):
        deck.ramp_points([(10 * PS, 1)], 0.0, 1.0, 30 * PS, 0)


def test_levels():
    assert deck.level("vdd - 1.2", 3.3) == pytest.approx(2.1)
    assert deck.level("vdd + 0.1", 3.0) == pytest.approx(3.1)
    assert deck.level(1.5, 3.3) == 1.5
    with pytest.raises(sim.SimError):
        deck.level("vcc - 1.2", 3.3)


def test_every_cell_pin_must_be_driven(tmp_path):
    (tmp_path / "CELL.spice").write_text(".subckt CELL D DN Q QN VCC VEE\n.ends\n")
    setup = deck.CellSetup("CELL", ["D", "DN", "Q", "QN", "VCC", "VEE"],
                           {pin: ["vdd - 1.2", "vdd - 0.85"] for pin in ("D", "DN", "Q", "QN")}, "", {"D": "DN"})
    instance = {"drives": {}, "slews": {}, "loads": {"Q": FF, "QN": FF}}
    with pytest.raises(sim.SimError):
        deck.transient(setup, CORNER, [instance], NS, ["v(q_0)"], fixture_cells=(), folder=tmp_path)
    instance["drives"] = {"D": (0, [(0.5 * NS, 1)])}
    instance["slews"] = {"D": 30 * PS}
    text = deck.transient(setup, CORNER, [instance], NS, ["v(q_0)"], fixture_cells=(), folder=tmp_path)
    assert "VIN_DN_0 DN_0 0 pwl(" in text
    assert "XDUT_0 D_0 DN_0 Q_0 QN_0 VCC_0 VEE CELL" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.netlists(["CELL"], tmp_path)


def test_cell_without_entry_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["CELL"]\n')
    with pytest.raises(sim.SimError):
        deck.cell_setup("CELL", config, tmp_path)


# WAVEFORM FILES
def test_wrdata_columns(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("".join(f" {t:e} {t * 2:e} {t:e} {t * 3:e}\n" for t in (0.0, 1e-12, 2e-12)))
    waves = sim.read_wrdata(path, ["a", "b"])
    assert list(waves["b"]) == pytest.approx([0, 3e-12, 6e-12])


def test_garbled_or_missing_wrdata_fails(tmp_path):
    path = tmp_path / "waves.dat"
    with pytest.raises(sim.SimError):
        sim.read_wrdata(path, ["a"])
    path.write_text(" 0 1\n 1e-12 nan?\n 2e-12 3\n")
    with pytest.raises(sim.SimError):
        sim.read_wrdata(path, ["a"])
    path.write_text(" 0 1\n 1e-12 2\n 2e-12 3\n")
    with pytest.raises(sim.SimError):
        sim.read_wrdata(path, ["a", "b"])


def test_corners_come_from_the_locked_specification():
    corners = sim.corners()
    assert corners["ss"].hbt == "wcs" and corners["ss"].temp == 125
    assert "hbt_wcs" in corners["ss"].header()


# ENERGY AND CAPACITANCE
def test_energy_takes_off_the_static_current_and_the_rising_load():
    group = Group("CELL", "CK", {}, [Edge("Q", True, NS), Edge("QN", False, NS)], 2 * NS, {})
    window = ENERGY_WINDOW[1] - ENERGY_WINDOW[0]
    run = {"static_current": 1e-3, "edges": [{"supply_charge": 1e-3 * window + 10e-15}] * 2}
    assert energy(run, 0, group, 2 * FF, 3.3) == pytest.approx(3.3 * 10e-15 - 2 * FF * 3.3 ** 2)
    assert energy(run, 1, group, 2 * FF, 3.3) == pytest.approx(3.3 * 10e-15 - 2 * FF * 3.3 ** 2)


def test_capacitance_is_charge_over_swing_with_base_current_cancelled():
    setup = deck.CellSetup("CELL", [], {"D": ["vdd - 1.2", "vdd - 0.85"]}, "", {})
    drives = {"D": (0, [(300 * PS, 1), (700 * PS, 0)])}
    pulse = 5 * FF * 0.35 / (20 * PS)
    current = -(1e-6 + pulse * ((abs(TIME - 300 * PS) < 10 * PS) * 1.0 - (abs(TIME - 700 * PS) < 10 * PS)))
    found = capacitances(setup, drives, {"time": TIME, "i_vin_D_0": current})
    assert found["D"] == pytest.approx(5 * FF, rel=0.05)


# LIBERTY AND SPECIFY
def small_cell():
    rows = [[(10 + row + column) * PS for column in range(3)] for row in range(3)]
    energy_rows = [[-20 * 1e-15] * 3 for _ in range(3)]
    return {
        "name": "CMLDFFR_X1", "area": 2235.3, "storage": ['ff ("IQ", "IQN") {', '  next_state : "D";',
                                                         '  clocked_on : "CK";', '  clear : "R";', "}"],
        "leakage": [{"when": "R", "power": 11.9e-3}, {"when": "!R", "power": 12.0e-3}],
        "pins": [
            {"name": "D", "direction": "input", "capacitance": 7 * FF, "pulse": {},
             "constraints": [{"related": "CK", "type": "setup_rising", "rise": 8 * PS, "fall": 11 * PS},
                             {"related": "CK", "type": "hold_rising", "rise": -5 * PS, "fall": -9 * PS}]},
            {"name": "CK", "direction": "input", "capacitance": 4 * FF, "clock": True,
             "pulse": {"high": 33 * PS, "low": 38 * PS}, "constraints": []},
            {"name": "R", "direction": "input", "capacitance": 21 * FF, "pulse": {"high": 49 * PS},
             "constraints": [{"related": "CK", "type": "recovery_rising", "fall": -4 * PS},
                             {"related": "CK", "type": "removal_rising", "fall": 5 * PS}]},
            {"name": "Q", "direction": "output", "function": "IQ",
             "arcs": [{"related": "CK", "type": "rising_edge", "sense": "non_unate", "cell_rise": rows,
                       "rise_transition": rows, "cell_fall": rows, "fall_transition": rows},
                      {"related": "R", "type": "clear", "sense": "negative_unate", "cell_fall": rows,
                       "fall_transition": rows}],
             "energy": [{"related": "CK", "rise": energy_rows, "fall": energy_rows}]},
        ],
    }


def test_liberty_reads_back():
    text = liberty.library("plesiosync_tt", CORNER, GRID, [small_cell()])
    top = libparse.parse(text)
    cell = top.one("cell", "CMLDFFR_X1")
    assert float(cell.attributes["area"]) == pytest.approx(2235.3)
    clear = [timing for timing in cell.one("pin", "Q").find("timing") if timing.attributes["timing_type"] == "clear"]
    assert clear[0].attributes["timing_sense"] == "negative_unate"
    assert [group.kind for group in clear[0].groups] == ["cell_fall", "fall_transition"]
    table = clear[0].one("cell_fall")
    assert libparse.values(table)[2][1] == pytest.approx(0.013)
    assert libparse.index(table, 2) == pytest.approx([2, 8, 20])
    assert float(cell.one("pin", "CK").attributes["min_pulse_width_low"]) == pytest.approx(0.038)


def test_garbled_liberty_fails():
    text = liberty.library("plesiosync_tt", CORNER, GRID, [small_cell()])
    with pytest.raises(libparse.LibertyError):
        libparse.parse(text.rsplit("}", 2)[0])
    with pytest.raises(libparse.LibertyError):
        libparse.parse("library (plesiosync_tt) { cell (CMLLAT_X1")
    with pytest.raises(libparse.LibertyError):
        libparse.values(libparse.Group("cell_rise", []))


def test_specify_takes_the_middle_entries():
    cell = libparse.parse(liberty.library("plesiosync_tt", CORNER, GRID, [small_cell()])).one("cell", "CMLDFFR_X1")
    source = "module CMLDFFR_X1 (D, CK, R, Q);\n  input D, CK, R;\n  output Q;\nendmodule\n"
    text = specify.model("// Flop.\n" + source, cell, "lib/tt/plesiosync_tt.lib")
    assert "(CK => Q) = (0.0120, 0.0120);" in text
    assert "(R => Q) = (0.0120, 0.0120);" in text
    assert "$setuphold(posedge CK, posedge D, 0.0080, -0.0050);" in text
    assert "$setuphold(posedge CK, negedge D, 0.0110, -0.0090);" in text
    assert "$recrem(negedge R, posedge CK, -0.0040, 0.0050);" in text
    assert "$width(negedge CK, 0.0380);" in text
    assert specify.model(text, cell, "lib/tt/plesiosync_tt.lib") == text


def test_specify_of_a_lone_setup_fails():
    cell = small_cell()
    cell["pins"][0]["constraints"].pop()
    parsed = libparse.parse(liberty.library("plesiosync_tt", CORNER, GRID, [cell])).one("cell", "CMLDFFR_X1")
    with pytest.raises(libparse.LibertyError):
        specify.block(parsed, "lib")


def test_deck_that_fails_with_either_solver_fails(tmp_path):
    deck = "broken deck\n.option klu method=gear\nV1 a 0 1\nR1 a 0 nowhere\n.control\ntran 1p 10p\n" \
           "wrdata waves.dat v(a)\n.endc\n.end\n"
    with pytest.raises(sim.SimError):
        sim.run(deck, tmp_path, ["a"])
    assert (tmp_path / "run.log").is_file() and (tmp_path / "run_sparse.log").is_file()


def test_deck_that_runs_gives_its_vectors(tmp_path):
    deck = "divider\n.option klu method=gear\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\ntran 1p 10p\n" \
           "wrdata waves.dat v(b)\n.endc\n.end\n"
    waves = sim.run(deck, tmp_path, ["b"])
    assert waves["b"][-1] == pytest.approx(0.5)
