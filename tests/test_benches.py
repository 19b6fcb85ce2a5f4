import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import fixture_line, run_deck  # noqa: E402
from benches.fixture_line import FixtureError  # noqa: E402
from benches.run_deck import DeckError  # noqa: E402

LOG = """
Circuit: bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1014
ckhigh_tail_ma      =  4.102470e-01 at=  9.000000e-09
ckhigh_swing_x_v    =  3.585590e-01 at=  9.000000e-09
swing_x_min_v = 3.340790e-01
"""
EXPECTED = ["ckhigh_tail_ma", "ckhigh_swing_x_v", "swing_x_min_v"]


# PARSING

def test_parse_reads_measures_and_prints():
    figures = run_deck.parse_figures(LOG, EXPECTED)
    assert figures == {"ckhigh_tail_ma": 0.410247, "ckhigh_swing_x_v": 0.358559, "swing_x_min_v": 0.334079}


def test_parse_fails_on_missing_figure():
    with pytest.raises(DeckError, match="no figure cklow_tail_ma"):
        run_deck.parse_figures(LOG, EXPECTED + ["cklow_tail_ma"])


def test_parse_fails_on_garbled_value():
    with pytest.raises(DeckError, match="not a number"):
        run_deck.parse_figures(LOG.replace("3.340790e-01", "3.34.0e-01"), EXPECTED)


def test_parse_fails_on_failed_measure():
    log = LOG + " meas tran cklow_tail_ma find tail_ma at=19.5n failed!\n"
    with pytest.raises(DeckError, match="measure failed: cklow_tail_ma"):
        run_deck.parse_figures(log, EXPECTED)


def test_parse_fails_on_ngspice_error():
    log = LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.0035e-08\n"
    with pytest.raises(DeckError, match="Timestep too small"):
        run_deck.parse_figures(log, EXPECTED)


def test_parse_fails_on_empty_log():
    with pytest.raises(DeckError, match="no figure"):
        run_deck.parse_figures("", EXPECTED)


def test_parse_fails_when_nothing_is_expected():
    with pytest.raises(DeckError, match="promises no figure"):
        run_deck.parse_figures(LOG, [])


def test_expected_figures_come_from_measures_and_prints():
    deck = "title\n.control\nmeas tran a_v find v(a) at=1n\nlet b_v = 1\nprint b_v c_ma\n.endc\n"
    assert run_deck.expected_figures(deck) == ["a_v", "b_v", "c_ma"]


def test_latch_op_promises_the_operating_point_figures():
    names = run_deck.expected_figures((ROOT / "benches/latch_op.spice").read_text())
    for state in ("ckhigh", "cklow"):
        for quantity in ("ckl_v", "ckln_v", "tail_v", "vce_q9_v", "vce_q10_v", "tail_vds_v", "tail_ma", "swing_x_v"):
            assert f"{state}_{quantity}" in names


# DECK ASSEMBLY

def test_assemble_orders_title_models_body_and_parameters(tmp_path):
    (tmp_path / "sub").mkdir()
    deck = tmp_path / "sub/bench.spice"
    deck.write_text("my bench\n.include ../cell.spice\n.param vdd=3.3\nV1 a 0 {vdd}\n.end\n")
    settings = run_deck.point_settings("ss_cold")
    lines = run_deck.assemble(deck, settings).split("\n")
    assert lines[0] == "my bench"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert any(line.endswith("cornerHBT.lib hbt_wcs") for line in lines[1:8])
    assert any(line.endswith("cornerDIO.lib dio_ss") for line in lines[1:8])
    assert ".temp -40" in lines
    assert f".include {tmp_path / 'cell.spice'}" in lines
    assert lines[-4:] == [".param vdd=3.135", ".param vee_drop=0.01", ".end", ""]
    assert lines.count(".end") == 1


def test_assemble_fails_without_title(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text(".include cell.spice\n")
    with pytest.raises(DeckError, match="no title"):
        run_deck.assemble(deck, run_deck.point_settings("tt"))


def test_assemble_fails_on_missing_deck(tmp_path):
    with pytest.raises(DeckError, match="no deck"):
        run_deck.assemble(tmp_path / "absent.spice", run_deck.point_settings("tt"))


def test_point_changes_are_applied():
    settings = run_deck.point_settings("tt", ["vdd=3.465", "hbt=wcs", "vee_drop=0.01"])
    assert (settings["vdd"], settings["hbt"], settings["vee_drop"], settings["temp"]) == (3.465, "wcs", 0.01, 27)


def test_unknown_point_fails():
    with pytest.raises(DeckError, match="unknown point"):
        run_deck.point_settings("nokit")


def test_garbled_change_fails():
    with pytest.raises(DeckError, match="NAME=VALUE"):
        run_deck.point_settings("tt", ["vdd"])
    with pytest.raises(DeckError, match="takes a number"):
        run_deck.point_settings("tt", ["temp=hot"])


# FIXTURE

def test_fixture_line_reads_back_as_the_file(tmp_path):
    value = tomllib.loads(f"fixture = {fixture_line.toml_value(ROOT / 'benches/vbias_fixture.spice')}")["fixture"]
    assert value.split("\n") == fixture_line.fixture_lines(ROOT / "benches/vbias_fixture.spice")
    assert value.startswith("VFXBG FXBG VEE 1.2\n")
    assert not any(line.startswith("*") for line in value.split("\n"))


def test_fixture_missing_fails(tmp_path):
    with pytest.raises(FixtureError, match="no fixture"):
        fixture_line.fixture_lines(tmp_path / "absent.spice")


def test_fixture_with_a_dot_line_fails(tmp_path):
    path = tmp_path / "fixture.spice"
    path.write_text("V1 VBIAS VEE 0.6\nI1 VCC VEE 1u\n.include other.spice\n")
    with pytest.raises(FixtureError, match="elements only"):
        fixture_line.fixture_lines(path)


def test_fixture_garbled_line_fails(tmp_path):
    path = tmp_path / "fixture.spice"
    path.write_text("V1 VBIAS VEE 0.6\nI1 VCC VEE 1u\n=== 3\n")
    with pytest.raises(FixtureError, match="not an element line"):
        fixture_line.fixture_lines(path)


def test_fixture_that_misses_vbias_fails(tmp_path):
    path = tmp_path / "fixture.spice"
    path.write_text("* only supplies\nI1 VCC VEE 1u\n")
    with pytest.raises(FixtureError, match="never reaches VBIAS"):
        fixture_line.fixture_lines(path)


def test_empty_fixture_fails(tmp_path):
    path = tmp_path / "fixture.spice"
    path.write_text("* nothing\n\n")
    with pytest.raises(FixtureError, match="no element"):
        fixture_line.fixture_lines(path)


# SCHEMATIC CONTRACT WITH THE LAYOUT

def test_latch_schematic_keeps_ports_and_device_names():
    text = (ROOT / "cells/CMLLAT_X1/CMLLAT_X1.spice").read_text()
    assert re.search(r"(?m)^\.subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS$", text)
    devices = {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("X")}
    for name, collector, base, emitter in [("XQ1", "XN", "D", "NA"), ("XQ2", "X", "DN", "NA"), ("XQ3", "XN", "Q", "NB"),
                                           ("XQ4", "X", "QN", "NB"), ("XQ5", "NA", "CKL", "TAIL"), ("XQ6", "NB", "CKLN", "TAIL"),
                                           ("XQ7", "VCC", "X", "Q"), ("XQ8", "VCC", "XN", "QN"), ("XQ9", "CC9", "CK", "CKL"),
                                           ("XQ10", "CC10", "CKN", "CKLN")]:
        assert devices[name][1:7] == [collector, base, emitter, "VEE", "npn13G2", "Nx=1"]
    for name, drain in [("XM1", "TAIL"), ("XM7", "SQ"), ("XM8", "SQN"), ("XM9", "SCK"), ("XM10", "SCKN")]:
        assert devices[name][1:6] == [drain, "VBIAS", "VEE", "VEE", "sg13_lv_nmos"]


# SIMULATION

def test_latch_op_runs_at_tt(tmp_path):
    figures, seconds = run_deck.simulate(ROOT / "benches/latch_op.spice", run_deck.point_settings("tt"), tmp_path)
    assert set(run_deck.expected_figures((ROOT / "benches/latch_op.spice").read_text())) == set(figures)
    assert 0.30 < figures["ckhigh_swing_x_v"] < 0.40
    assert 0.30 < figures["cklow_swing_x_v"] < 0.40
    assert figures["ckhigh_ckl_v"] > figures["ckhigh_ckln_v"]
    assert figures["cklow_ckl_v"] < figures["cklow_ckln_v"]
    assert figures["ckhigh_q_v"] > 0 and figures["cklow_q_v"] > 0
    assert (tmp_path / "run.log").exists() and seconds > 0
