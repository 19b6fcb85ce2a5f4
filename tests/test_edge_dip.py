import subprocess
import sys

import pytest

from tests.benchrun import BIAS_INCLUDE, CASES, FIGURE, LATCH_INCLUDE, ROOT, renamed, run_deck, with_params

DFFR_INCLUDE = ".include ../cells/CMLDFFR_X1/CMLDFFR_X1.spice"
LATCH = (CASES / "edge_dip_latch_standin.spice").read_text()
DFFR = (CASES / "edge_dip_dffr_standin.spice").read_text()
BIAS = (CASES / "vbias_standin.spice").read_text()
LATCH_LINE = "XLAT D1 DN1 CK1 CKN1 Q1 QN1 VCC VEE VBIAS CMLLAT_X1"
DFFR_LINE = "XDFFR D2 DN2 CK2 CKN2 R2 RN2 Q2 QN2 VCC VEE VBIAS CMLDFFR_X1"
V_DIG_HOT = 0.233


def simulate(tmp_path, latch=LATCH, dffr=DFFR, **params):
    """Run the deck on the stand-in cells; params replace .param values of either stand-in."""
    latch, rest = with_params(latch, params)
    dffr, rest = with_params(dffr, rest)
    assert not rest, f"no stand-in has the parameters {sorted(rest)}"
    run_deck(tmp_path, "edge_dip", {LATCH_INCLUDE: latch, DFFR_INCLUDE: dffr, BIAS_INCLUDE: BIAS},
             required=[LATCH_INCLUDE, DFFR_INCLUDE, BIAS_INCLUDE])


def post(tmp_path):
    """Figures, exit code and error output of the post script on the run folder."""
    result = subprocess.run([sys.executable, "-m", "benches.edge_dip", "--run", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return figures, result.returncode, result.stderr


def run_bench(tmp_path, **params):
    simulate(tmp_path, **params)
    return post(tmp_path)


def edit_waves(tmp_path, drop=(), until=None, garble=None):
    path = tmp_path / "edge_dip.dat"
    header, *lines = path.read_text().splitlines()
    names = header.split()
    keep = [index for index, name in enumerate(names) if name not in drop]
    rows = [line.split() for line in lines]
    if until is not None:
        rows = [row for row in rows if float(row[0]) <= until]
    if garble is not None:
        rows[garble][3] = "nan"
    text = [" ".join(names[index] for index in keep)] + [" ".join(row[index] for index in keep) for row in rows]
    path.write_text("\n".join(text) + "\n")


# WINDOW

def test_dip_just_inside_the_window_is_read(tmp_path):
    figures, code, _ = run_bench(tmp_path, lat_delay="18.5p", dffr_delay="18.5p")
    assert code == 0
    for cell in ("latch", "dffr"):
        assert figures[f"{cell}_dip_min_v"] == pytest.approx(0.25, abs=1e-3)
        assert figures[f"{cell}_settled_v"] == pytest.approx(0.35, abs=1e-3)
        assert figures[f"{cell}_dip_delay_ps"] == pytest.approx(18.6, abs=0.3)


def test_dip_just_outside_the_window_is_not_read(tmp_path):
    figures, code, _ = run_bench(tmp_path, lat_delay="21.5p", dffr_delay="21.5p")
    assert code == 0
    for cell in ("latch", "dffr"):
        assert figures[f"{cell}_dip_min_v"] == pytest.approx(0.35, abs=1e-3)
        assert figures[f"{cell}_phase_min_v"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("depth", [0.116, 0.118])
def test_dip_either_side_of_v_dig_hot(tmp_path, depth):
    figures, code, _ = run_bench(tmp_path, lat_high_fall=depth, dffr_low_rise=depth)
    assert code == 0
    for cell in ("latch", "dffr"):
        assert figures[f"{cell}_dip_min_v"] == pytest.approx(0.35 - depth, abs=2e-4)
        assert (figures[f"{cell}_dip_min_v"] > V_DIG_HOT) == (depth < 0.117)


# LEAST EDGE AND D STATE

DEPTHS = {(1, 1): "high_rise", (0, 1): "high_fall", (1, 0): "low_rise", (0, 0): "low_fall"}


@pytest.mark.parametrize("edge, d", sorted(DEPTHS))
def test_least_edge_and_state_are_picked(tmp_path, edge, d):
    # the flop's deepest dip sits at the other edge and the other D state, so each cell is judged on its own
    params = {f"lat_{name}": 0.08 for name in DEPTHS.values()} | {f"dffr_{name}": 0.06 for name in DEPTHS.values()}
    params[f"lat_{DEPTHS[edge, d]}"] = 0.12
    params[f"dffr_{DEPTHS[1 - edge, 1 - d]}"] = 0.1
    figures, code, _ = run_bench(tmp_path, **params)
    assert code == 0
    assert figures["latch_dip_min_v"] == pytest.approx(0.23, abs=1e-3)
    assert (figures["latch_dip_edge"], figures["latch_dip_d"]) == (edge, d)
    assert figures["dffr_dip_min_v"] == pytest.approx(0.25, abs=1e-3)
    assert (figures["dffr_dip_edge"], figures["dffr_dip_d"]) == (1 - edge, 1 - d)


def test_collector_pairs_are_read_on_their_own(tmp_path):
    figures, code, _ = run_bench(tmp_path, lat_x_ratio=0.9, dffr_x_ratio=1.1)
    assert code == 0
    assert figures["latch_x_dip_min_v"] == pytest.approx(0.9 * 0.25, abs=1e-3)
    assert figures["latch_x_settled_v"] == pytest.approx(0.9 * 0.35, abs=1e-3)
    assert figures["dffr_sx_dip_min_v"] == pytest.approx(1.1 * 0.25, abs=1e-3)
    assert figures["dffr_sx_settled_v"] == pytest.approx(1.1 * 0.35, abs=1e-3)
    assert figures["latch_dip_min_v"] == pytest.approx(0.25, abs=1e-3)


# NO FIGURE

@pytest.mark.parametrize("column", ["lat_q", "dffr_q", "lat_ck", "dffr_d"])
def test_missing_column_gives_no_figure(tmp_path, column):
    simulate(tmp_path)
    edit_waves(tmp_path, drop=[column])
    figures, code, error = post(tmp_path)
    assert code != 0
    assert figures == {}
    assert column in error


@pytest.mark.parametrize("line", [LATCH_LINE, DFFR_LINE])
def test_missing_q_node_gives_no_figure(tmp_path, line):
    # The cell's Q pin goes to another net, so the deck's Q node is missing. run_deck swaps the instance line for
    # an include of the new one.
    standins = {LATCH_INCLUDE: LATCH, DFFR_INCLUDE: DFFR, BIAS_INCLUDE: BIAS, line: line.replace(" Q", " LOST_Q", 1)}
    run_deck(tmp_path, "edge_dip", standins, required=[line])
    figures, code, _ = post(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("cell, node", [("latch", "x"), ("latch", "xn"), ("dffr", "sx"), ("dffr", "sxn")])
def test_missing_collector_node_gives_no_figure(tmp_path, cell, node):
    standins = {"latch": LATCH, "dffr": DFFR}
    standins[cell] = renamed(standins[cell], node)
    figures, code, _ = run_bench(tmp_path, latch=standins["latch"], dffr=standins["dffr"])
    assert code != 0
    assert figures == {}


def test_output_against_d_gives_no_figure(tmp_path):
    figures, code, error = run_bench(tmp_path, dffr_sense=-1)
    assert code != 0
    assert figures == {}
    assert "does not hold D" in error


def test_run_without_the_low_state_gives_no_figure(tmp_path):
    simulate(tmp_path)
    edit_waves(tmp_path, until=3e-9)
    figures, code, error = post(tmp_path)
    assert code != 0
    assert figures == {}
    assert "D low" in error


def test_garbled_waveforms_give_no_figure(tmp_path):
    simulate(tmp_path)
    edit_waves(tmp_path, garble=100)
    figures, code, error = post(tmp_path)
    assert code != 0
    assert figures == {}
    assert "does not parse" in error


def test_missing_waveforms_give_no_figure(tmp_path):
    figures, code, error = post(tmp_path)
    assert code != 0
    assert figures == {}
