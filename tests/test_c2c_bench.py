import math

import pytest

from tests.benchrun import (BIAS_INCLUDE, C2C_INCLUDE, CASES, INVERTER_LOAD, STDCELL_INCLUDE, renamed, run_deck,
                            with_params)



def run_bench(tmp_path, bench, cell=None, bench_params=None, **params):
    """Run a converter bench on the stand-in devices and converter; params replace the stand-in's .param values."""
    cell = cell if cell is not None else (CASES / "c2c_standin.spice").read_text()
    cell, rest = with_params(cell, params)
    assert not rest, f"the stand-in converter has no parameters {sorted(rest)}"
    standins = {C2C_INCLUDE: cell, BIAS_INCLUDE: (CASES / "vbias_standin.spice").read_text(),
                STDCELL_INCLUDE: INVERTER_LOAD}
    return run_deck(tmp_path, bench, standins, required=[C2C_INCLUDE], params=bench_params)


# R1 BENCH

def test_r1_reads_gates_drive_source_and_output(tmp_path):
    figures = run_bench(tmp_path, "c2c_r1")
    assert figures["gate_max_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["gate_min_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["drive_min_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["source_min_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["y_ok"] == 1


def test_r1_delays_are_the_stand_in_rc(tmp_path):
    figures = run_bench(tmp_path, "c2c_r1", y_tau="100p")
    expected = 100 * math.log(2)
    assert figures["delay_rise_ps"] == pytest.approx(expected, abs=5)
    assert figures["delay_fall_ps"] == pytest.approx(expected, abs=5)


def test_r1_threshold_is_the_mean_of_the_two_ramps(tmp_path):
    """The stand-in switches at A = AN; its RC lags each 50 ns ramp by about 0.5 mV, in opposite senses."""
    figures = run_bench(tmp_path, "c2c_r1", y_tau="100p")
    assert figures["threshold_mv"] == pytest.approx(0, abs=0.3)
    assert 0.3 < figures["ramp_split_mv"] < 3


def test_r1_flags_an_output_stuck_high(tmp_path):
    assert run_bench(tmp_path, "c2c_r1", y_stuck=1)["y_ok"] == 0


def test_r1_takes_the_worst_mos_pair(tmp_path):
    figures = run_bench(tmp_path, "c2c_r1", k_v=1.7)
    assert figures["mos_max_v"] == pytest.approx(1.7, abs=1e-3)


def test_r1_without_vdd_judges_no_output(tmp_path):
    figures = run_bench(tmp_path, "c2c_r1", bench_params={"vdd_cmos": 0})
    assert "mos_max_v" in figures
    assert "y_ok" not in figures


def test_r1_without_the_source_node_gives_no_figure(tmp_path):
    cell = renamed((CASES / "c2c_standin.spice").read_text(), "s")
    assert "mos_max_v" not in run_bench(tmp_path, "c2c_r1", cell=cell)


# POWER-UP

def test_powerup_reports_a_tail_just_past_the_limit(tmp_path):
    figures = run_bench(tmp_path, "c2c_powerup", ct_peak=1.66)
    assert figures["mos_max_v"] == pytest.approx(1.66, abs=1e-3)
    assert figures["tail_vds_unbiased_v"] == pytest.approx(1.66, abs=1e-3)
