import pytest

from benches import command


def test_netlist_without_subckt_fails(tmp_path):
    empty = tmp_path / "cells.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(command.BenchError, match="no .subckt"):
        command.subckt(empty)
    with pytest.raises(command.BenchError, match="no netlist"):
        command.subckt(tmp_path / "none.spice")


def test_first_subckt_names_the_cell(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.SUBCKT CMLDFFR_X1 D DN\n.ends\n.subckt BIASREF_X1 VBIAS\n.ends\n")
    assert command.subckt(netlist) == "CMLDFFR_X1"
    with pytest.raises(command.BenchError, match="not a cell of this bench"):
        command.signoff_bench(netlist, tmp_path / "header.spice", "tt", 3.3, ["CMLLAT_X1"])


def signoff_env(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_NETLIST", tmp_path / "cell.spice"),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, str(value))


def test_main_prints_figures_then_case_lines(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path)
    seen = []

    def measure(folder, netlist, header, corner, vdd):
        seen.append((corner, vdd))
        return {"pulse_ok": 1, "pulse_margin_v": 0.3357}, ["case one"]

    assert command.main("nokit", measure) == 0
    assert seen == [("tt", 3.3)]
    assert capsys.readouterr().out.splitlines() == ["pulse_ok = 1", "pulse_margin_v = 0.3357", "case one"]


def test_main_fails_without_environment_or_on_a_bench_error(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert command.main("nokit", lambda *args: ({}, [])) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    signoff_env(monkeypatch, tmp_path)

    def broken(*args):
        raise command.BenchError("no Liberty file")

    assert command.main("nokit", broken) == 1
    assert capsys.readouterr().out == ""
    monkeypatch.setenv("SIGNOFF_VDD", "nokit")
    assert command.main("nokit", lambda *args: ({}, [])) == 1
