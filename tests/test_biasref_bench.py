import pytest

from tests.benchrun import BIAS_INCLUDE, CASES, LATCH_INCLUDE, renamed, run_deck, with_params

BIAS = (CASES / "biasref_standin.spice").read_text()
LATCH = (CASES / "biasref_latch_standin.spice").read_text()

# the stand-in rppd is 260 ohm/sq, so one load segment of 0.5 x 1.45 um is 754 ohm
SEGMENT_OHM = 260 * 1.45 / 0.5


def run_bench(tmp_path, bench, bias=BIAS, latch=LATCH, **params):
    """Run a bench on the stand-in devices and cells; params replace .param values of either stand-in."""
    bias, rest = with_params(bias, params)
    latch, rest = with_params(latch, rest)
    assert not rest, f"no stand-in has the parameters {sorted(rest)}"
    return run_deck(tmp_path, bench, {BIAS_INCLUDE: bias, LATCH_INCLUDE: latch}, required=[BIAS_INCLUDE])


# OPERATING POINT

def test_reference_and_swing_follow_the_collector_current(tmp_path):
    figures = run_bench(tmp_path, "biasref", iref="100u")
    assert figures["iref_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["vbias_v"] == pytest.approx(0.64, abs=1e-6)
    assert figures["segment_ohm"] == pytest.approx(SEGMENT_OHM, rel=1e-6)
    assert figures["swing_ref_v"] == pytest.approx(4 * 100e-6 * SEGMENT_OHM, rel=1e-3)


def test_swing_reference_just_past_the_limit(tmp_path):
    figures = run_bench(tmp_path, "biasref", iref="122u")
    assert figures["swing_ref_v"] > 0.3675
    assert figures["swing_ref_v"] == pytest.approx(4 * 122e-6 * SEGMENT_OHM, rel=1e-3)


def test_vbias_just_past_the_limit(tmp_path):
    figures = run_bench(tmp_path, "biasref", vbias_v=0.751)
    assert figures["vbias_v"] == pytest.approx(0.751, abs=1e-6)
    assert figures["vbias_v"] > 0.75


def test_devices_read_their_own_nodes(tmp_path):
    # XQ5 from zf to f, XQ10 from kd to ke, both as drops from VCC
    figures = run_bench(tmp_path, "biasref", zf_drop=0.7, f_drop=1.9, kd_drop=0.8, ke_drop=2.0)
    assert figures["xq5_vce_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["xq10_vce_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["xq5_ib_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["xq8_ib_ua"] == pytest.approx(1.0, rel=1e-3)


# SWEEPS

@pytest.mark.parametrize("slope", [0.0625, -0.0625])
def test_supply_change_just_past_the_limit_in_both_directions(tmp_path, slope):
    figures = run_bench(tmp_path, "biasref", iref_per_v=slope)
    assert figures["iref_vcc_change_pct"] == pytest.approx(100 * 0.0625 * 0.33, rel=2e-3)
    assert figures["iref_vcc_change_pct"] > 2


def test_supply_change_is_largest_less_smallest(tmp_path):
    # a current that peaks at 3.3 V is equal at both ends of the sweep
    figures = run_bench(tmp_path, "biasref", iref_per_v2=-1)
    assert figures["iref_vcc_change_pct"] == pytest.approx(100 * 0.165**2, rel=2e-3)


@pytest.mark.parametrize("slope", [1e-4, -1e-4])
def test_temperature_change_in_both_directions(tmp_path, slope):
    # The stand-in collector current follows its base current only as closely as the solver settles VBE, about
    # 0.1 % from one temperature to the next, hence the tolerance.
    figures = run_bench(tmp_path, "biasref", iref_per_k=slope)
    assert figures["iref_temp_change_pct"] == pytest.approx(100 * 1e-4 * 165, abs=0.05)


@pytest.mark.parametrize("per_v, per_k", [(0.05, 6.1e-4), (-0.05, -6.1e-4)])
def test_vbias_changes_just_past_their_limits(tmp_path, per_v, per_k):
    figures = run_bench(tmp_path, "biasref", vbias_per_v=per_v, vbias_per_k=per_k)
    assert figures["vbias_vcc_change_mv"] == pytest.approx(1000 * 0.05 * 0.33, rel=2e-3)
    assert figures["vbias_temp_change_mv"] == pytest.approx(1000 * 6.1e-4 * 165, rel=2e-3)
    assert figures["vbias_vcc_change_mv"] > 15
    assert figures["vbias_temp_change_mv"] > 100


# START-UP

def test_startup_just_past_the_limit(tmp_path):
    figures = run_bench(tmp_path, "biasref", settle="101.1n")
    assert figures["startup_ns"] == pytest.approx(100.1, abs=0.02)
    assert figures["startup_ns"] > 100


def test_startup_waits_until_vbias_stays(tmp_path):
    # VBIAS is within 1 % from 20 ns, leaves by 5 % at 60 ns and comes back at 90 ns
    figures = run_bench(tmp_path, "biasref", settle="20n", leave=1.05, leave_at="60n", back_at="90n")
    assert figures["startup_ns"] == pytest.approx(89.0, abs=0.02)


@pytest.mark.parametrize("fast_end, slow_end", [(0.4, 1), (1, 0.4)])
def test_a_reference_that_ends_low_has_not_started(tmp_path, fast_end, slow_end):
    figures = run_bench(tmp_path, "biasref", fast_end=fast_end, slow_end=slow_end)
    assert figures["started_fast"] == (1 if fast_end == 1 else 0)
    assert figures["started_slow"] == (1 if slow_end == 1 else 0)


def test_mos_pair_just_past_the_limit(tmp_path):
    figures = run_bench(tmp_path, "biasref", d_fast=1.66)
    assert figures["mos_startup_max_v"] == pytest.approx(1.66, abs=1e-3)
    assert figures["mos_startup_max_v"] > 1.65


@pytest.mark.parametrize("pa_fast, d_fast", [(1.5, 1.3), (1.3, 1.5)])
def test_mos_pair_takes_the_worse_device_in_both_orders(tmp_path, pa_fast, d_fast):
    # XM1 sees VCC - PA, XM5 sees D
    figures = run_bench(tmp_path, "biasref", pa_fast=pa_fast, d_fast=d_fast)
    assert figures["mos_startup_max_v"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("d_fast, d_slow", [(1.5, 1.3), (1.3, 1.5)])
def test_mos_pair_takes_the_worse_ramp_in_both_orders(tmp_path, d_fast, d_slow):
    figures = run_bench(tmp_path, "biasref", d_fast=d_fast, d_slow=d_slow)
    assert figures["fast_mos_max_v"] == pytest.approx(d_fast, abs=1e-3)
    assert figures["slow_mos_max_v"] == pytest.approx(d_slow, abs=1e-3)
    assert figures["mos_startup_max_v"] == pytest.approx(1.5, abs=1e-3)


def test_current_fed_vce_just_past_the_limit(tmp_path):
    # XQ5 peaks at f_fast - zf_drop
    figures = run_bench(tmp_path, "biasref", f_fast=2.16)
    assert figures["vce_current_fed_startup_max_v"] == pytest.approx(1.41, abs=1e-3)
    assert figures["vce_current_fed_startup_max_v"] > 1.4


@pytest.mark.parametrize("f_fast, ke_fast", [(2.05, 2.1), (1.95, 2.2)])
def test_current_fed_vce_takes_the_worse_device_in_both_orders(tmp_path, f_fast, ke_fast):
    # XQ5 peaks at f_fast - 0.75, XQ10 at ke_fast - 0.9
    figures = run_bench(tmp_path, "biasref", f_fast=f_fast, ke_fast=ke_fast)
    assert figures["vce_current_fed_startup_max_v"] == pytest.approx(1.3, abs=1e-3)


@pytest.mark.parametrize("ke_fast, ke_slow", [(2.2, 2.1), (2.1, 2.2)])
def test_current_fed_vce_takes_the_worse_ramp_in_both_orders(tmp_path, ke_fast, ke_slow):
    figures = run_bench(tmp_path, "biasref", ke_fast=ke_fast, ke_slow=ke_slow)
    assert figures["vce_current_fed_startup_max_v"] == pytest.approx(1.3, abs=1e-3)


# BROKEN STAND-INS

def test_without_the_replica_drain_there_is_no_mos_figure(tmp_path):
    figures = run_bench(tmp_path, "biasref", bias=renamed(BIAS, "d"))
    assert "mos_startup_max_v" not in figures
    assert "vce_current_fed_startup_max_v" in figures


def test_without_the_driver_collector_there_is_no_vce_figure(tmp_path):
    figures = run_bench(tmp_path, "biasref", bias=renamed(BIAS, "kd"))
    assert "vce_current_fed_startup_max_v" not in figures
    assert "xq10_vce_v" not in figures
    assert "mos_startup_max_v" in figures


def test_without_the_reference_device_there_is_no_current_figure(tmp_path):
    bias = BIAS.replace("XQ5 zf pb f VEE npn13G2 Nx=1", "RQ5 zf f 10k")
    figures = run_bench(tmp_path, "biasref", bias=bias)
    for name in ("iref_ua", "swing_ref_v", "iref_vcc_change_pct", "iref_temp_change_pct", "started_fast"):
        assert name not in figures


def test_a_garbled_bias_cell_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "biasref", bias=BIAS.replace(".ends", ""))
    assert not figures


# CLOCK COUPLING

def test_coupling_just_past_the_limit(tmp_path):
    figures = run_bench(tmp_path, "biasref_coupling", settle="0.1n", dip="5.01m")
    assert figures["vbias_disturb_mv"] == pytest.approx(5.01, abs=0.01)
    assert figures["vbias_disturb_mv"] > 5


@pytest.mark.parametrize("dip, bump", [("4m", "2m"), ("2m", "4m")])
def test_coupling_takes_the_larger_excursion_in_both_directions(tmp_path, dip, bump):
    figures = run_bench(tmp_path, "biasref_coupling", settle="0.1n", dip=dip, bump=bump)
    assert figures["vbias_disturb_mv"] == pytest.approx(4.0, abs=0.01)


def test_coupling_reads_the_clock_step_of_the_far_latch(tmp_path):
    figures = run_bench(tmp_path, "biasref_coupling", settle="0.1n", ckl_high=1.64, ckl_low=1.3)
    assert figures["far_ck_step_v"] == pytest.approx(2 * 0.34, abs=1e-6)


def test_coupling_without_the_tail_node_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "biasref_coupling", latch=renamed(LATCH, "tail"), settle="0.1n", dip="4m")
    assert "vbias_disturb_mv" not in figures


def test_coupling_without_the_clock_node_gives_no_clock_figure(tmp_path):
    figures = run_bench(tmp_path, "biasref_coupling", latch=renamed(LATCH, "ckl"), settle="0.1n")
    assert "far_ck_step_v" not in figures


# TAIL HEADROOM

def square_law_ua(vds):
    """Drain current of the stand-in copy of XM1 (level 1, kp 200u, W/L 16) with its gate 0.24 V over threshold."""
    overdrive = 0.64 - 0.4
    if vds >= overdrive:
        return 1e6 * 200e-6 / 2 * 16 * overdrive**2
    return 1e6 * 200e-6 * 16 * (overdrive * vds - vds**2 / 2)


@pytest.mark.parametrize("tail, replica", [(0.2, 0.5), (0.5, 0.2)])
def test_tail_change_is_from_the_replica_drain_to_the_tail(tmp_path, tail, replica):
    figures = run_bench(tmp_path, "tail_vds", tail_v=tail, d_v=replica)
    assert figures["tail_vds_v"] == pytest.approx(tail, abs=1e-6)
    assert figures["replica_vds_v"] == pytest.approx(replica, abs=1e-6)
    expected = 100 * (square_law_ua(tail) / square_law_ua(replica) - 1)
    assert figures["tail_change_pct"] == pytest.approx(expected, abs=0.02)


def test_tail_headroom_without_the_tail_node_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "tail_vds", latch=renamed(LATCH, "tail"))
    assert "tail_vds_v" not in figures
    assert "tail_change_pct" not in figures


def test_tail_headroom_with_a_garbled_bias_cell_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "tail_vds", bias=BIAS.replace("XQ8 y t2 d VEE npn13G2", "XQ8 y t2 d VEE"))
    assert "tail_change_pct" not in figures
