import math

import pytest

from tests.benchrun import CASES
from tests.test_c2c_bench import run_bench

SPEED_STANDIN = (CASES / "c2c_standin_speed.spice").read_text()
FIGURES = ["y_full_swing", "delay_rise_ps", "delay_fall_ps", "duty_error_pct", "supply_ma", "supply_cmos_ma"]


def run_speed(tmp_path, cell=SPEED_STANDIN, bench_params=None, **params):
    return run_bench(tmp_path, "c2c_speed", cell=cell, bench_params=bench_params, **params)


# DELAYS

def test_delays_are_the_stand_in_rc(tmp_path):
    figures = run_bench(tmp_path, "c2c_speed", y_tau="100p")
    expected = 100 * math.log(2)
    assert figures["delay_rise_ps"] == pytest.approx(expected, abs=3)
    assert figures["delay_fall_ps"] == pytest.approx(expected, abs=3)
    assert figures["duty_error_pct"] == pytest.approx(0, abs=0.3)
    assert figures["y_full_swing"] == 1


@pytest.mark.parametrize("rise, fall", [(30, 70), (70, 30)])
def test_unequal_edges_keep_their_names(tmp_path, rise, fall):
    figures = run_speed(tmp_path, y_tau_rise=f"{rise}p", y_tau_fall=f"{fall}p")
    assert figures["delay_rise_ps"] == pytest.approx(rise * math.log(2), abs=3)
    assert figures["delay_fall_ps"] == pytest.approx(fall * math.log(2), abs=3)


# DUTY CYCLE
# Y is high for half a period plus the fall delay less the rise delay, so a slow fall lengthens the high time.

@pytest.mark.parametrize("rise, fall, sign", [(30, 70, 1), (70, 30, -1)])
def test_duty_error_has_the_sign_and_size_of_the_delay_split(tmp_path, rise, fall, sign):
    figures = run_speed(tmp_path, y_tau_rise=f"{rise}p", y_tau_fall=f"{fall}p")
    expected = sign * 100 * abs(fall - rise) * math.log(2) * 1e-3
    assert figures["duty_error_pct"] == pytest.approx(expected, abs=0.3)


def test_duty_error_scales_with_frequency(tmp_path):
    figures = run_speed(tmp_path, bench_params={"freq": "0.5g"}, y_tau_rise="30p", y_tau_fall="70p")
    assert figures["duty_error_pct"] == pytest.approx(100 * 40 * math.log(2) * 0.5e-3, abs=0.3)


# FULL SWING
# With the other edge fast, the slow edge of a 1 GHz run ends at 1 - exp(-500 ps / tau) of its swing, so Y
# reaches 90 % for tau up to 217 ps: 200 ps gives 91.8 % and 236 ps 88.0 %.

@pytest.mark.parametrize("rise, fall, full", [(200, 30, 1), (236, 30, 0), (30, 200, 1), (30, 236, 0)])
def test_full_swing_needs_ten_and_ninety_percent(tmp_path, rise, fall, full):
    figures = run_speed(tmp_path, y_tau_rise=f"{rise}p", y_tau_fall=f"{fall}p")
    assert figures["y_full_swing"] == full


@pytest.mark.parametrize("stuck, duty", [(1, 50), (-1, -50)])
def test_stuck_output_has_no_edges(tmp_path, stuck, duty):
    figures = run_speed(tmp_path, y_stuck=stuck)
    assert figures["y_full_swing"] == 0
    assert figures["duty_error_pct"] == duty
    assert "delay_rise_ps" not in figures
    assert "delay_fall_ps" not in figures


# SUPPLY CURRENTS

def test_supply_currents_of_the_cell_alone(tmp_path):
    figures = run_speed(tmp_path, r_vcc="3.3k", i_vdd="0.4m", y_tau_rise="50p", y_tau_fall="50p")
    assert figures["supply_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["supply_cmos_ma"] == pytest.approx(0.2, rel=5e-3)


# BROKEN RUNS

def test_cell_without_y_gives_no_figure(tmp_path):
    cell = SPEED_STANDIN.replace(".subckt CML2CMOS_X1 A AN Y VCC", ".subckt CML2CMOS_X1 A AN VCC")
    assert cell != SPEED_STANDIN
    figures = run_speed(tmp_path, cell=cell)
    assert not set(FIGURES) & set(figures)


def test_garbled_cell_gives_no_figure(tmp_path):
    cell = SPEED_STANDIN.replace(".ends", "")
    assert not set(FIGURES) & set(run_speed(tmp_path, cell=cell))


def test_unreadable_frequency_gives_no_figure(tmp_path):
    assert not set(FIGURES) & set(run_speed(tmp_path, bench_params={"freq": "1g*"}))
