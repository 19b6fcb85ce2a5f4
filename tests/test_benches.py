import re

import pytest

from benches import limits
from tests.benchrun import BIAS_INCLUDE, CASES, LATCH_INCLUDE, ROOT, renamed, run_deck, with_params


def without_node(node, standin="latch_standin.spice"):
    """The stand-in latch with one inner node renamed everywhere, as if the netlist had lost it."""
    return renamed((CASES / standin).read_text(), node)


def run_bench(tmp_path, bench, cell=None, **params):
    """Run a bench on the stand-in devices and latch; params replace the stand-in latch's .param values."""
    cell = cell if cell is not None else (CASES / "latch_standin.spice").read_text()
    cell, rest = with_params(cell, params)
    assert not rest, f"the stand-in latch has no parameters {sorted(rest)}"
    standins = {LATCH_INCLUDE: cell, BIAS_INCLUDE: (CASES / "vbias_standin.spice").read_text()}
    return run_deck(tmp_path, bench, standins, required=[LATCH_INCLUDE])


# POWER-UP

def test_powerup_reports_a_tail_just_past_the_limit(tmp_path):
    figures = run_bench(tmp_path, "latch_powerup", tail_peak=1.66)
    assert figures["mos_max_v"] == pytest.approx(1.66, abs=1e-3)
    assert figures["mos_max_v"] > 1.65


def test_powerup_takes_the_drain_when_it_is_worst(tmp_path):
    figures = run_bench(tmp_path, "latch_powerup", tail_peak=1.3)
    assert figures["mos_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_powerup_takes_the_gate_when_it_is_worst(tmp_path):
    figures = run_bench(tmp_path, "latch_powerup", tail_peak=0.5, tail_end=0.3)
    deck = (ROOT / "benches" / "latch_powerup.spice").read_text()
    vbias_end = float(re.search(r"vbias_end=([\d.]+)", deck).group(1))
    assert figures["mos_max_v"] == pytest.approx(vbias_end, abs=1e-3)


def test_powerup_takes_gate_to_drain_when_it_is_worst(tmp_path):
    figures = run_bench(tmp_path, "latch_powerup", tail_peak=0.3, tail_end=-1.2)
    assert figures["xm1_vgd_max_v"] > figures["xm1_vds_max_v"]
    assert figures["mos_max_v"] == pytest.approx(figures["xm1_vgd_max_v"], abs=1e-3)


def test_powerup_without_the_tail_node_gives_no_figure(tmp_path):
    cell = without_node("tail")
    assert "mos_max_v" not in run_bench(tmp_path, "latch_powerup", cell=cell)


def test_powerup_with_a_garbled_cell_gives_no_figure(tmp_path):
    cell = (CASES / "latch_standin.spice").read_text().replace(".ends", "")
    assert "mos_max_v" not in run_bench(tmp_path, "latch_powerup", cell=cell)


# POWER-DOWN

POWERDOWN = (CASES / "latch_standin_powerdown.spice").read_text()


def test_powerdown_reports_a_reverse_vbe_just_past_the_limit(tmp_path):
    figures = run_bench(tmp_path, "latch_powerdown", cell=POWERDOWN, tail_hold=1.01)
    assert figures["vbe_reverse_max_v"] == pytest.approx(1.01, abs=2e-3)
    assert figures["vbe_reverse_max_v"] > 1.0


@pytest.mark.parametrize("tail, na", [(0.9, 0.6), (0.6, 0.9)])
def test_powerdown_takes_the_worst_device_in_both_orders(tmp_path, tail, na):
    # after VCC has gone, XQ5 and XQ6 see the tail and XQ1 and XQ2 see NA as reverse VBE
    figures = run_bench(tmp_path, "latch_powerdown", cell=POWERDOWN, tail_hold=tail, na_hold=na)
    assert figures["xq5_veb_max_v"] == pytest.approx(tail, abs=2e-3)
    assert figures["xq1_veb_max_v"] == pytest.approx(na, abs=2e-3)
    assert figures["vbe_reverse_max_v"] == pytest.approx(0.9, abs=2e-3)


def test_powerdown_without_a_node_gives_no_figure(tmp_path):
    cell = without_node("na", "latch_standin_powerdown.spice")
    assert "vbe_reverse_max_v" not in run_bench(tmp_path, "latch_powerdown", cell=cell)


# SHIFT FOLLOWER VCE

def test_op_reports_a_vce_just_past_the_limit(tmp_path):
    # VCE of XQ9 with CK high is cc - ckl_high
    figures = run_bench(tmp_path, "latch_op", cc_v=2.4, ckl_high=0.79, ckl_low=1.4, ckln_high=1.4, ckln_low=1.4)
    assert figures["shift_vce_max_v"] == pytest.approx(1.61, abs=1e-3)
    assert figures["shift_vce_min_v"] == pytest.approx(1.0, abs=1e-3)


def test_op_reports_a_vce_just_under_the_floor(tmp_path):
    figures = run_bench(tmp_path, "latch_op", cc_v=2.0, ckl_high=1.61, ckl_low=1.2, ckln_high=1.2, ckln_low=1.2)
    assert figures["shift_vce_min_v"] == pytest.approx(0.39, abs=1e-3)
    assert figures["shift_vce_max_v"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("ckl_low, ckln_high, largest, smallest", [(0.9, 1.2, 1.5, 1.2), (1.2, 0.9, 1.5, 1.2)])
def test_op_picks_the_worst_follower_in_both_orders(tmp_path, ckl_low, ckln_high, largest, smallest):
    figures = run_bench(tmp_path, "latch_op", cc_v=2.4, ckl_high=1.2, ckl_low=ckl_low, ckln_high=ckln_high, ckln_low=1.2)
    assert figures["shift_vce_max_v"] == pytest.approx(largest, abs=1e-3)
    assert figures["shift_vce_min_v"] == pytest.approx(smallest, abs=1e-3)


def test_op_without_the_collector_node_gives_no_figure(tmp_path):
    cell = without_node("cc")
    figures = run_bench(tmp_path, "latch_op", cell=cell)
    assert "shift_vce_max_v" not in figures
    assert "shift_vce_min_v" not in figures


# SWING

@pytest.mark.parametrize("first, second", [(0.142, 0.35), (0.35, 0.142)])
def test_swing_reports_the_smallest_swing_in_both_orders(tmp_path, first, second):
    # xn sits at 3.3 V, so the swing of x and xn is 3.3 V less x, first in D HIGH and then in the other states
    figures = run_bench(tmp_path, "latch_swing", x_first=3.3 - first, x_second=3.3 - second, xn_v=3.3)
    assert figures["swing_x_min_v"] == pytest.approx(0.142, abs=1e-3)
    assert figures["swing_x_min_v"] < 0.143


def test_swing_without_the_load_node_gives_no_figure(tmp_path):
    assert "swing_x_min_v" not in run_bench(tmp_path, "latch_swing", cell=without_node("xn"))


# CLOCK PIN CURRENT

@pytest.mark.parametrize("first, second", [(0.0, 0.2), (0.2, 0.0)])
def test_pin_current_takes_the_larger_state_in_both_orders(tmp_path, first, second):
    # the stand-in XQ9 returns its emitter current to a level that steps at 10 ns, between the two CK states
    figures = run_bench(tmp_path, "latch_ck_load", e9_first=first, e9_second=second)
    high, low = abs(figures["ckhigh_pin_ua"]), abs(figures["cklow_pin_ua"])
    assert high != pytest.approx(low, rel=0.05)
    assert figures["pin_max_ua"] == pytest.approx(max(high, low), rel=1e-6)


def test_pin_current_with_a_garbled_cell_gives_no_figure(tmp_path):
    cell = (CASES / "latch_standin.spice").read_text().replace("XQ9 cc CK e9 VEE npn13G2", "XQ9 cc CK e9 VEE")
    assert "pin_max_ua" not in run_bench(tmp_path, "latch_ck_load", cell=cell)


# BIASREF_X1 POWER-UP

def run_bias_bench(tmp_path, bench, standin, cell=None, **params):
    """A BIASREF_X1 bench on a stand-in cell; params replace the stand-in's .param values."""
    cell = cell if cell is not None else (CASES / standin).read_text()
    cell, rest = with_params(cell, params)
    assert not rest, f"the stand-in bias cell has no parameters {sorted(rest)}"
    return run_deck(tmp_path, bench, {BIAS_INCLUDE: cell}, required=[BIAS_INCLUDE])


def run_bias_powerup(tmp_path, cell=None, **params):
    return run_bias_bench(tmp_path, "biasref_powerup", "powerup_bias_standin.spice", cell, **params)


def test_bias_powerup_reports_a_drain_just_past_the_limit(tmp_path):
    figures = run_bias_powerup(tmp_path, d_v=1.66)
    assert figures["mos_max_v"] == pytest.approx(1.66, abs=1e-3)


def test_bias_powerup_takes_the_larger_pair_in_both_orders(tmp_path):
    first = run_bias_powerup(tmp_path / "first", d_v=1.3, z_drop=1.5)
    second = run_bias_powerup(tmp_path / "second", d_v=1.5, z_drop=1.3)
    assert first["mos_max_v"] == pytest.approx(1.5, abs=1e-3)
    assert second["mos_max_v"] == pytest.approx(1.5, abs=1e-3)


def test_bias_powerup_reports_a_current_fed_vce_just_past_the_limit(tmp_path):
    figures = run_bias_powerup(tmp_path, f_drop=2.16)
    assert figures["vce_current_fed_max_v"] == pytest.approx(1.41, abs=1e-3)


def test_bias_powerup_takes_the_larger_vce_in_both_orders(tmp_path):
    first = run_bias_powerup(tmp_path / "first", f_drop=1.95, ke_drop=2.3)
    second = run_bias_powerup(tmp_path / "second", f_drop=2.05, ke_drop=2.2)
    assert first["vce_current_fed_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert second["vce_current_fed_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_bias_powerup_without_a_probed_node_gives_no_figure(tmp_path):
    cell = renamed((CASES / "powerup_bias_standin.spice").read_text(), "kd")
    figures = run_bias_powerup(tmp_path, cell=cell)
    assert "vce_current_fed_max_v" not in figures
    assert "mos_max_v" in figures


def test_bias_powerup_with_a_garbled_cell_gives_no_figure(tmp_path):
    cell = (CASES / "powerup_bias_standin.spice").read_text().replace(".ends", "")
    assert "mos_max_v" not in run_bias_powerup(tmp_path, cell=cell)


# BIASREF_X1 POWER-DOWN

def run_bias_powerdown(tmp_path, cell=None, **params):
    return run_bias_bench(tmp_path, "biasref_powerdown", "powerdown_bias_standin.spice", cell, **params)


def test_bias_powerdown_reports_a_reverse_vbe_just_past_the_limit(tmp_path):
    # XQ15 sees KA - PA reversed, ka_drop - pa_drop
    figures = run_bias_powerdown(tmp_path, ka_drop=1.81)
    assert figures["vbe_reverse_max_v"] == pytest.approx(1.01, abs=1e-3)


def test_bias_powerdown_takes_the_larger_device_in_both_orders(tmp_path):
    # XQ15 at ka_drop - 0.8, XQ10 at z_drop - ke_drop
    first = run_bias_powerdown(tmp_path / "first", ka_drop=1.6, z_drop=1.8, ke_drop=0.9)
    second = run_bias_powerdown(tmp_path / "second", ka_drop=1.7, z_drop=1.7, ke_drop=0.9)
    assert first["xq10_veb_max_v"] > first["xq15_veb_max_v"]
    assert second["xq15_veb_max_v"] > second["xq10_veb_max_v"]
    assert first["vbe_reverse_max_v"] == pytest.approx(0.9, abs=1e-3)
    assert second["vbe_reverse_max_v"] == pytest.approx(0.9, abs=1e-3)


def test_bias_powerdown_without_a_probed_node_gives_no_figure(tmp_path):
    cell = renamed((CASES / "powerdown_bias_standin.spice").read_text(), "ke")
    assert "vbe_reverse_max_v" not in run_bias_powerdown(tmp_path, cell=cell)


def test_bias_powerdown_with_a_garbled_cell_gives_no_figure(tmp_path):
    cell = (CASES / "powerdown_bias_standin.spice").read_text().replace(".ends", "")
    assert "vbe_reverse_max_v" not in run_bias_powerdown(tmp_path, cell=cell)


# BIASREF_X1 DECKS AGAINST THE SCHEMATIC
# The power and start-up decks of BIASREF_X1 name their node pairs by hand, so a changed device must change them.

BIAS_PORTS = {"vcc": "vcc", "vee": "vee", "vbias": "vbias"}


def bias_node(net):
    return BIAS_PORTS.get(net, f"xdut.{net}")


def deck_pairs(bench):
    deck = (ROOT / "benches" / f"{bench}.spice").read_text()
    return {frozenset(pair) for pair in re.findall(r"v\(([\w.]+)\)\s*-\s*v\(([\w.]+)\)", deck)}


def bias_devices(model):
    cell = limits.read_cells([ROOT / "cells" / "BIASREF_X1" / "BIASREF_X1.spice"])["biasref_x1"]
    return [device for device in cell.devices if device.model in model]


@pytest.mark.parametrize("bench", ["biasref", "biasref_powerup"])
def test_bias_decks_judge_every_mos_terminal_pair(bench):
    pairs = deck_pairs(bench)
    missing = []
    for device in bias_devices(limits.MOS):
        drain, gate, source, body = (bias_node(net) for net in device.nets)
        for first, second in ((gate, source), (gate, drain), (drain, source), (gate, body)):
            if first != second and frozenset((first, second)) not in pairs:
                missing.append(f"{device.name} {first} {second}")
    assert not missing


def test_bias_powerdown_judges_every_emitter_junction():
    pairs = deck_pairs("biasref_powerdown")
    missing = [device.name for device in bias_devices((limits.NPN,))
               if frozenset((bias_node(device.nets[2]), bias_node(device.nets[1]))) not in pairs]
    assert not missing
