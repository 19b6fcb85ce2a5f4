import numpy as np
import pytest

from char import deck, liberty, libparse, sim, specify
from char.characterise import capacitances, energy, measure_edges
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


def test_a_second_rail_comes_from_the_corner(tmp_path):
    (tmp_path / "CELL.spice").write_text(".subckt CELL A AN Y VCC VEE VDD\n.ends\n")
    levels = {"A": ["vdd - 1.2", "vdd - 0.85"], "AN": ["vdd - 1.2", "vdd - 0.85"],
              "Y": ["0.1 * vdd_cmos", "0.9 * vdd_cmos"]}
    setup = deck.CellSetup("CELL", ["A", "AN", "Y", "VCC", "VEE", "VDD"], levels, "", {"A": "AN"},
                           {"VCC": "vdd", "VDD": "vdd_cmos"})
    instance = {"drives": {"A": (0, [(0.5 * NS, 1)])}, "slews": {"A": 30 * PS}, "loads": {"Y": FF}}
    text = deck.transient(setup, CORNER, [instance], NS, ["v(y_0)"], fixture_cells=(), folder=tmp_path, klu=False)
    assert "VVDD VDD 0 {vdd_cmos}" in text
    assert "VSUPVDD_0 VDD VDD_0 0" in text
    assert "XDUT_0 A_0 AN_0 Y_0 VCC_0 VEE VDD_0 CELL" in text
    assert ".option klu" not in text
    assert deck.rail_volts(setup, sim.corners()["ss"]) == {"VCC": 3.135, "VDD": 1.08}
    with pytest.raises(sim.SimError):
        deck.rail_volts(setup, CORNER)


def test_converter_setup_reads_its_pair_and_vdd(tmp_path):
    (tmp_path / "CML2CMOS_X1.spice").write_text(".subckt CML2CMOS_X1 A AN Y VCC VEE VBIAS VDD\n.ends\n")
    setup = deck.cell_setup("CML2CMOS_X1", folder=tmp_path)
    assert setup.pairs == {"A": "AN"}
    assert setup.rails == {"VCC": "vdd", "VDD": "vdd_cmos"}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_converter_is_on_two_rails(corner):
    library = libparse.parse((sim.ROOT / "lib" / corner / f"plesiosync_{corner}.lib").read_text())
    maps = {args[0]: float(args[1]) for args in library.attributes["voltage_map"]}
    assert maps["VDD"] == sim.corners()[corner].params["vdd_cmos"]
    cell = library.one("cell", "CML2CMOS_X1")
    assert {group.args[0] for group in cell.find("pg_pin")} == {"VCC", "VDD", "VEE"}
    y = cell.one("pin", "Y")
    assert y.attributes["related_power_pin"] == "VDD"
    assert cell.one("pin", "A").attributes["related_power_pin"] == "VCC"
    timing = y.one("timing")
    assert (timing.attributes["timing_sense"], timing.attributes["timing_type"]) == ("positive_unate", "combinational")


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
def test_energy_takes_off_the_rising_load():
    group = Group("CMLLAT_X1", "CK", {}, [Edge("Q", True, NS), Edge("QN", False, NS)], 2 * NS, {})
    run = {"edges": [{"dynamic_energy": 3.3 * 10e-15}] * 2}
    assert energy(run, 0, group, 2 * FF, {"VCC": 3.3}) == pytest.approx(3.3 * 10e-15 - 2 * FF * 3.3 ** 2)
    assert energy(run, 1, group, 2 * FF, {"VCC": 3.3}) == pytest.approx(3.3 * 10e-15 - 2 * FF * 3.3 ** 2)


def test_energy_of_a_cmos_output_takes_its_load_off_vdd():
    group = Group("CML2CMOS_X1", "A", {}, [Edge("Y", True, NS), Edge("Y", False, 3 * NS, False)], 4 * NS, {})
    run = {"edges": [{"dynamic_energy": 30e-15}, {"dynamic_energy": 5e-15}]}
    volts = {"VCC": 3.3, "VDD": 1.2}
    assert energy(run, 0, group, 8 * FF, volts) == pytest.approx(30e-15 - 8 * FF * 1.2 ** 2)
    assert energy(run, 1, group, 8 * FF, volts) == pytest.approx(5e-15)


def test_static_power_changes_at_the_output_threshold():
    group = Group("CML2CMOS_X1", "A", {}, [Edge("Y", True, 1 * NS), Edge("Y", False, 3 * NS, False)], 5 * NS, {},
                  settle=1.0 * NS, window=(-50 * PS, 1.5 * NS))
    time = np.linspace(0, 5 * NS, 5001)
    rise = 1 * NS + 300 * PS
    fall = 3 * NS + 350 * PS
    y = np.interp(time, [0, rise - 20 * PS, rise + 20 * PS, fall - 20 * PS, fall + 20 * PS, 5 * NS],
                  [0, 0, 1.2, 1.2, 0, 0])
    a = np.interp(time, [0, 1 * NS - 10 * PS, 1 * NS + 10 * PS, 3 * NS - 10 * PS, 3 * NS + 10 * PS, 5 * NS],
                  [2.1, 2.1, 2.45, 2.45, 2.1, 2.1])
    # 4 mW with Y low and 3 mW with Y high, and 20 fJ in 100 ps after each output edge
    power = np.where((time > rise) & (time <= fall), 3e-3, 4e-3)
    power = power + np.where(((time > rise) & (time < rise + 100 * PS)) | ((time > fall) & (time < fall + 100 * PS)),
                             20e-15 / (100 * PS), 0.0)
    edges = measure_edges({"time": time, "v_Y_0": y, "v_A_0": a}, group, power, 2.1, 2.45)
    assert edges[0]["delay"] == pytest.approx(300 * PS, abs=1 * PS)
    assert edges[1]["delay"] == pytest.approx(350 * PS, abs=1 * PS)
    assert edges[0]["dynamic_energy"] == pytest.approx(20e-15, rel=0.05)
    assert edges[1]["dynamic_energy"] == pytest.approx(20e-15, rel=0.05)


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
