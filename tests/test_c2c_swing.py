import pytest

from tests.benchrun import (BIAS_INCLUDE, C2C_INCLUDE, CASES, INVERTER_LOAD, STDCELL_INCLUDE, renamed, run_deck,
                            with_params)

STANDIN = (CASES / "c2c_standin_swing.spice").read_text()
V_DIG = 0.143


def run_swing(tmp_path, cell=STANDIN, bench_params=None, **params):
    """Run the swing bench on the stand-in devices and converter; params replace the stand-in's .param values."""
    cell, rest = with_params(cell, params)
    assert not rest, f"the stand-in converter has no parameters {sorted(rest)}"
    standins = {C2C_INCLUDE: cell, BIAS_INCLUDE: (CASES / "vbias_standin.spice").read_text(),
                STDCELL_INCLUDE: INVERTER_LOAD}
    return run_deck(tmp_path, "c2c_swing", standins, required=[C2C_INCLUDE], params=bench_params)


# SWING AGAINST V_DIG

def test_swing_just_inside_the_limit(tmp_path):
    figures = run_swing(tmp_path, swing_high=0.144, swing_low=0.144)
    assert figures["swing_min_v"] == pytest.approx(0.144, abs=1e-3)
    assert figures["swing_min_v"] > V_DIG
    assert figures["swing_margin_v"] > 0


def test_swing_just_past_the_limit(tmp_path):
    figures = run_swing(tmp_path, swing_high=0.142, swing_low=0.142)
    assert figures["swing_min_v"] == pytest.approx(0.142, abs=1e-3)
    assert figures["swing_min_v"] < V_DIG
    assert figures["swing_margin_v"] < 0


@pytest.mark.parametrize("high, low", [(0.142, 0.35), (0.35, 0.142)])
def test_swing_takes_the_least_state_in_both_orders(tmp_path, high, low):
    figures = run_swing(tmp_path, swing_high=high, swing_low=low)
    assert figures["high1_swing_v"] == pytest.approx(high, abs=1e-3)
    assert figures["low_swing_v"] == pytest.approx(low, abs=1e-3)
    assert figures["high2_swing_v"] == pytest.approx(high, abs=1e-3)
    assert figures["swing_min_v"] == pytest.approx(0.142, abs=1e-3)


@pytest.mark.parametrize("node", ["c", "cn"])
def test_swing_without_a_collector_node_gives_no_figure(tmp_path, node):
    figures = run_swing(tmp_path, cell=renamed(STANDIN, node))
    assert "swing_min_v" not in figures
    assert "swing_margin_v" not in figures


# DRIVE AND HEADROOM

@pytest.mark.parametrize("high, low", [(0.15, 0.2), (0.2, 0.15)])
def test_drive_takes_the_least_state_in_both_orders(tmp_path, high, low):
    figures = run_swing(tmp_path, drive_high=high, drive_low=low)
    assert figures["pair_drive_min_v"] == pytest.approx(0.15, abs=1e-3)


def test_headroom_is_read_from_the_conducting_device_and_the_dropped_vee(tmp_path):
    # the stand-in's nodes sit on its own VEE, so the drop moves none of the figures but the switch VCE
    figures = run_swing(tmp_path, bench_params={"vee_drop": 0.01}, swing_high=0.5, swing_low=0.6, e_v=2.2, ce_v=0.8, ct_v=0.6)
    assert figures["high1_switch_vce_v"] == pytest.approx(3.3 - 0.01 - 0.5 - 2.2, abs=1e-3)
    assert figures["low_switch_vce_v"] == pytest.approx(3.3 - 0.01 - 0.6 - 2.2, abs=1e-3)
    assert figures["switch_vce_min_v"] == pytest.approx(3.3 - 0.01 - 0.6 - 2.2, abs=1e-3)
    assert figures["cascode_vce_min_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["tail_vds_min_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["tail_vgs_v"] == pytest.approx(0.64 - 0.01, abs=1e-3)
