import pytest

from tests.benchrun import BIAS_INCLUDE, CASES, renamed, run_deck, with_params

DFFR_INCLUDE = ".include ../cells/CMLDFFR_X1/CMLDFFR_X1.spice"
STANDIN = (CASES / "dffr_standin.spice").read_text()


def run_op(tmp_path, cell=None, **params):
    """dffr_op on the stand-in devices and flop; params replace the stand-in flop's .param values."""
    cell, rest = with_params(cell if cell is not None else STANDIN, params)
    assert not rest, f"the stand-in flop has no parameters {sorted(rest)}"
    standins = {DFFR_INCLUDE: cell, BIAS_INCLUDE: (CASES / "vbias_standin.spice").read_text()}
    return run_deck(tmp_path, "dffr_op", standins, required=[DFFR_INCLUDE])


def test_the_stand_in_gives_its_own_values(tmp_path):
    figures = run_op(tmp_path)
    assert figures["reset_q_max_v"] == pytest.approx(-0.7, abs=1e-3)
    assert figures["one_q_min_v"] == pytest.approx(0.35, abs=1e-3)
    assert figures["zero_q_max_v"] == pytest.approx(-0.35, abs=1e-3)
    assert figures["swing_min_v"] == pytest.approx(0.34, abs=1e-3)
    assert figures["supply_max_ma"] == pytest.approx(3.7, abs=1e-3)
    assert figures["follower_vce_min_v"] == pytest.approx(0.6, abs=1e-3)


# JUST PAST EACH LIMIT

def test_a_reset_just_short_of_its_level_is_reported(tmp_path):
    # the moment against a held 1 with CK low
    assert run_op(tmp_path, q7=-0.29)["reset_q_max_v"] == pytest.approx(-0.29, abs=1e-3)


def test_a_captured_one_just_short_of_its_level_is_reported(tmp_path):
    assert run_op(tmp_path, q4=0.29)["one_q_min_v"] == pytest.approx(0.29, abs=1e-3)


def test_a_captured_zero_just_short_of_its_level_is_reported(tmp_path):
    assert run_op(tmp_path, q6=-0.29)["zero_q_max_v"] == pytest.approx(-0.29, abs=1e-3)


def test_a_swing_just_under_v_dig_is_reported(tmp_path):
    assert run_op(tmp_path, s3=0.142)["swing_min_v"] == pytest.approx(0.142, abs=1e-3)


def test_a_supply_current_just_over_the_budget_is_reported(tmp_path):
    assert run_op(tmp_path, sup_reset="5.01m")["supply_max_ma"] == pytest.approx(5.01, abs=1e-3)


# WORST IN BOTH ORDERS

@pytest.mark.parametrize("first, last", [(-0.5, -0.6), (-0.6, -0.5)])
def test_reset_takes_the_highest_moment_in_both_orders(tmp_path, first, last):
    figures = run_op(tmp_path, q1=first, q8=last)
    assert figures["reset_q_max_v"] == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("master, slave", [(0.2, 0.3), (0.3, 0.2)])
def test_swing_takes_the_smaller_latch_in_both_orders(tmp_path, master, slave):
    figures = run_op(tmp_path, m2=master, s2=slave)
    assert figures["swing_min_v"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("reset, run", [("4.2m", "3.8m"), ("3.8m", "4.2m")])
def test_supply_takes_the_larger_state_in_both_orders(tmp_path, reset, run):
    assert run_op(tmp_path, sup_reset=reset, sup_run=run)["supply_max_ma"] == pytest.approx(4.2, abs=1e-3)


@pytest.mark.parametrize("master, slave", [(0.45, 0.55), (0.55, 0.45)])
def test_follower_floor_takes_the_lower_follower_in_both_orders(tmp_path, master, slave):
    figures = run_op(tmp_path, vce8=master, vce27=slave)
    assert figures["follower_vce_min_v"] == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize("high, low", [("1u", "2u"), ("2u", "1u")])
def test_pin_current_takes_the_larger_state_in_both_orders(tmp_path, high, low):
    assert run_op(tmp_path, pin_high=high, pin_low=low)["pin_max_ua"] == pytest.approx(2.0, rel=1e-3)


# CHECKS THAT CAN'T RUN

@pytest.mark.parametrize("node, figure", [("sxn", "swing_min_v"), ("qnc", "follower_vce_min_v")])
def test_a_missing_node_gives_no_figure(tmp_path, node, figure):
    assert figure not in run_op(tmp_path, cell=renamed(STANDIN, node))


def test_a_garbled_cell_gives_no_figure(tmp_path):
    figures = run_op(tmp_path, cell=STANDIN.replace("VQ Q QN pwl(", "VQ Q QN pwl"))
    assert "reset_q_max_v" not in figures
