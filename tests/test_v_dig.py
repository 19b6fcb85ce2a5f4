import math
import os
import re
import subprocess
import sys

import pytest

from benches import v_dig
from benches.limits import BOLTZMANN_OVER_Q, KELVIN
from tests.benchrun import BIAS_INCLUDE, CASES, FIGURE, ROOT, run_deck, with_params

CARD = CASES / "v_dig_hbt.lib"
BIASREF = (CASES / "v_dig_biasref_standin.spice").read_text()
RESISTIVE = (CASES / "v_dig_devices.spice").read_text()
DEVICES_INCLUDE = ".include bench_devices.spice"
WCS = {"vbic_re": 1.27, "vbic_rbx": 1.12, "vbic_is": 0.74, "vbic_ibei": 1.33}
LOG_SHARE = math.log(0.997 / 0.003)


def thermal(celsius=27.0):
    return BOLTZMANN_OVER_Q * (KELVIN + celsius)


def ideal_switch(left_slope, right_slope, start=-0.3, stop=0.3, step=0.25e-3, total=1e-3):
    """An exponential pair whose left and right sides steer with their own slopes, in volts per neper."""
    count = round((stop - start) / step)
    vid = [start + index * step for index in range(count + 1)]
    slopes = [left_slope if value >= 0 else right_slope for value in vid]
    i_left = [total / (1 + math.exp(-value / slope)) for value, slope in zip(vid, slopes)]
    return vid, i_left, [total - current for current in i_left]


# STEERING VOLTAGE

def test_an_ideal_pair_steers_at_the_thermal_voltage_point():
    vid, i_left, i_right = ideal_switch(thermal(), thermal())
    assert v_dig.steering_voltage(vid, i_left, i_right) == pytest.approx(thermal() * LOG_SHARE, abs=10e-6)


def test_a_sweep_ending_just_inside_the_share_is_read():
    # the end points carry 99.71 % on each side
    end = 0.02 * math.log(0.9971 / 0.0029)
    vid, i_left, i_right = ideal_switch(0.02, 0.02, start=-end, stop=end, step=end / 400)
    assert v_dig.steering_voltage(vid, i_left, i_right) == pytest.approx(0.02 * LOG_SHARE, abs=10e-6)
    assert v_dig.steering_voltage(vid, i_left, i_right) < end


@pytest.mark.parametrize("side", ["left", "right"])
def test_a_sweep_ending_just_past_the_share_fails(side):
    # one end carries only 99.69 %
    end = 0.02 * math.log(0.9969 / 0.0031)
    start, stop = (-0.3, end) if side == "left" else (-end, 0.3)
    vid, i_left, i_right = ideal_switch(0.02, 0.02, start=start, stop=stop, step=0.25e-3)
    with pytest.raises(ValueError, match=f"never steers 99.7 % of the current to the {side} side"):
        v_dig.steering_voltage(vid, i_left, i_right)


@pytest.mark.parametrize("left_slope, right_slope", [(0.026, 0.030), (0.030, 0.026)])
def test_the_larger_side_is_taken_in_both_orders(left_slope, right_slope):
    vid, i_left, i_right = ideal_switch(left_slope, right_slope)
    left, right = v_dig.steering_points(vid, i_left, i_right)
    assert left == pytest.approx(left_slope * LOG_SHARE, abs=10e-6)
    assert right == pytest.approx(right_slope * LOG_SHARE, abs=10e-6)
    assert v_dig.steering_voltage(vid, i_left, i_right) == pytest.approx(0.030 * LOG_SHARE, abs=10e-6)


def test_a_share_that_dips_back_is_read_at_its_outermost_crossing():
    vid, i_left, i_right = ideal_switch(0.026, 0.026)
    index = vid.index(min(vid, key=lambda value: abs(value - 0.25)))
    i_left[index], i_right[index] = 0.99e-3, 0.01e-3
    assert v_dig.steering_voltage(vid, i_left, i_right) == pytest.approx(0.25, abs=0.3e-3)


BAD_SWEEPS = {
    "unequal lengths": ([0.0, 0.1], [1.0, 2.0, 3.0], [1.0, 2.0]),
    "one point": ([0.0], [1.0], [1.0]),
    "falling input": ([0.1, 0.0], [1.0, 0.0], [0.0, 1.0]),
    "no current": ([-0.1, 0.0, 0.1], [0.0, 0.0, 1.0], [1.0, 0.0, 0.0]),
    "not finite": ([-0.1, 0.0, 0.1], [0.0, math.nan, 1.0], [1.0, 0.5, 0.0]),
    "no balance": ([-0.1, 0.0, 0.1], [1.0, 1.0, 1.0], [0.0, 0.0, 0.0]),
}


@pytest.mark.parametrize("case", BAD_SWEEPS)
def test_a_sweep_that_cannot_be_read_fails(case):
    with pytest.raises(ValueError):
        v_dig.steering_voltage(*BAD_SWEEPS[case])


# HAND ESTIMATE FROM THE CARD

def test_the_card_values_follow_the_card_and_its_corner():
    card = v_dig.read_hand_card(CARD, WCS)
    re_ohm, rb_ohm, beta = v_dig.card_values(card, 0.4e-3, 27.0)
    assert re_ohm == pytest.approx(7.13 * 4 * 1.27)
    assert rb_ohm == pytest.approx((6.93 + 22.0) * 4 ** 0.95 * 1.12)

    saturation = 4.81e-17 * 0.25 * 0.74
    vbe = 1.018 * thermal() * math.log(0.4e-3 / saturation)
    base = 1.9e-19 * 0.25 * 1.33 * math.expm1(vbe / (1.066 * thermal())) + 1e-16 * math.expm1(vbe / (2 * thermal()))
    assert beta == pytest.approx(0.4e-3 / base)


def test_the_resistances_are_scaled_to_the_ambient():
    card = v_dig.read_hand_card(CARD, WCS)
    cool, cool_base, cool_beta = v_dig.card_values(card, 0.4e-3, 27.0)
    hot, hot_base, hot_beta = v_dig.card_values(card, 0.4e-3, 125.0)
    ratio = (KELVIN + 125) / (KELVIN + 27)
    assert hot == pytest.approx(cool * ratio ** -0.42)
    assert hot_base == pytest.approx(cool_base * ratio ** 0.9)
    assert hot_beta < cool_beta


def test_the_hand_value_is_the_formula():
    assert v_dig.hand_voltage(0.4e-3, 27.0, 28.52, 108.0, 1000.0) == pytest.approx(
        thermal() * LOG_SHARE + 0.4e-3 * (28.52 + 0.108))


def without_line(text, start):
    lines = text.splitlines(keepends=True)
    assert any(line.startswith(start) for line in lines)
    return "".join(line for line in lines if not line.startswith(start))


BAD_CARDS = {
    "a missing parameter": lambda text: without_line(text, "+ xre"),
    "an unknown name": lambda text: text.replace("*vbic_re'", "*vbic_ree'"),
    "a call in an expression": lambda text: text.replace("(4/Nx)**1*vbic_re", "exp(4/Nx)*vbic_re"),
    "a parameter set twice": lambda text: text.replace("+ nf = 1.018", "+ nf = 1.018 nf = 1.02"),
    "no VBIC card": lambda text: text.replace("+ level = 9", "+ level = 1", 1),
}


@pytest.mark.parametrize("case", BAD_CARDS)
def test_a_card_that_cannot_be_read_fails(tmp_path, case):
    (tmp_path / "hbt.lib").write_text(BAD_CARDS[case](CARD.read_text()))
    with pytest.raises(v_dig.BenchError):
        v_dig.read_hand_card(tmp_path / "hbt.lib", WCS)


# POST SCRIPT

def write_run(folder, vid, i_left, i_right, i_tail, multipliers=WCS):
    lines = ["v-sweep vid i_left i_right i_tail tail_vds"]
    lines += [f"{v:.9e} {v:.9e} {left:.9e} {right:.9e} {tail:.9e} 0.8"
              for v, left, right, tail in zip(vid, i_left, i_right, i_tail)]
    (folder / "v_dig.dat").write_text("\n".join(lines) + "\n")
    (folder / "v_dig_corner.txt").write_text("".join(f"{name} {value}\n" for name, value in multipliers.items()))


def post(folder, temp="27", *arguments):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    environment.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    result = subprocess.run([sys.executable, "-m", "benches.v_dig", "--model", str(CARD), *arguments], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def unequal_run(folder, left_slope=0.026, right_slope=0.030):
    # the tail current differs on the two sides, so the one read shows which side was taken
    vid, i_left, i_right = ideal_switch(left_slope, right_slope)
    write_run(folder, vid, i_left, i_right, [1e-3 + 0.1e-3 * (value > 0) for value in vid])


@pytest.mark.parametrize("left_slope, right_slope", [(0.026, 0.030), (0.030, 0.026)])
def test_the_post_script_prints_the_larger_side_and_its_tail(tmp_path, left_slope, right_slope):
    unequal_run(tmp_path, left_slope, right_slope)
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vdig_left_v"] == pytest.approx(left_slope * LOG_SHARE, abs=10e-6)
    assert figures["vdig_right_v"] == pytest.approx(right_slope * LOG_SHARE, abs=10e-6)
    assert figures["vdig_v"] == pytest.approx(0.030 * LOG_SHARE, abs=10e-6)
    assert figures["i_tail_ma"] == pytest.approx(1.1 if left_slope > right_slope else 1.0)

    card = v_dig.read_hand_card(CARD, WCS)
    i_tail = figures["i_tail_ma"] * 1e-3
    hand = v_dig.hand_voltage(i_tail, 27.0, *v_dig.card_values(card, i_tail, 27.0))
    assert figures["vdig_hand_v"] == pytest.approx(hand, rel=1e-5)
    assert figures["vdig_error_pct"] == pytest.approx(100 * (hand / figures["vdig_v"] - 1), abs=1e-3)


def garbled(folder, line):
    with (folder / "v_dig.dat").open("a") as sweep:
        sweep.write(line + "\n")


BROKEN = {
    "no sweep": lambda folder: (folder / "v_dig.dat").unlink(),
    "no multipliers": lambda folder: (folder / "v_dig_corner.txt").unlink(),
    "an empty sweep": lambda folder: (folder / "v_dig.dat").write_text(""),
    "a missing column": lambda folder: (folder / "v_dig.dat").write_text(
        (folder / "v_dig.dat").read_text().replace("i_tail", "i_total", 1)),
    "a short line": lambda folder: garbled(folder, "0.31 0.31 1e-3"),
    "a word": lambda folder: garbled(folder, "0.31 0.31 abc 1e-9 1e-3 0.8"),
    "a nan": lambda folder: garbled(folder, "0.31 0.31 nan 1e-9 1e-3 0.8"),
    "a garbled multiplier": lambda folder: (folder / "v_dig_corner.txt").write_text("vbic_re 1.27x\n"),
    "a missing multiplier": lambda folder: (folder / "v_dig_corner.txt").write_text("vbic_re 1.27\n"),
    "a side never reached": lambda folder: write_run(folder, *ideal_switch(0.026, 0.026, start=-0.12),
                                                     [1e-3] * len(ideal_switch(0.026, 0.026, start=-0.12)[0])),
}


@pytest.mark.parametrize("case", BROKEN)
def test_the_post_script_fails_with_no_figure(tmp_path, case):
    unequal_run(tmp_path)
    BROKEN[case](tmp_path)
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert " = " not in result.stdout
    assert result.stderr.startswith("v_dig: ")


@pytest.mark.parametrize("temp", [None, "hot"])
def test_the_post_script_fails_without_a_temperature(tmp_path, temp):
    unequal_run(tmp_path)
    result, figures = post(tmp_path, temp)
    assert result.returncode != 0
    assert figures == {}


def test_the_post_script_fails_without_the_card(tmp_path):
    unequal_run(tmp_path)
    result, figures = post(tmp_path, "27", "--model", str(tmp_path / "nokit.lib"))
    assert result.returncode != 0
    assert figures == {}


# DECK ON STAND-IN DEVICES

def run_bench(tmp_path, devices=None, **params):
    """Run benches/v_dig.spice on stand-ins and return its printed figures and the post script's."""
    biasref, rest = with_params(BIASREF, params)
    assert not rest, f"the stand-in BIASREF_X1 has no parameters {sorted(rest)}"
    standins = {BIAS_INCLUDE: biasref}
    if devices is not None:
        standins = {DEVICES_INCLUDE: devices, **standins}
    printed = run_deck(tmp_path, "v_dig", standins, required=[BIAS_INCLUDE])
    columns = v_dig.read_sweep(tmp_path / "v_dig.dat")
    return printed, columns


def test_the_deck_reads_the_collector_and_tail_currents(tmp_path):
    printed, columns = run_bench(tmp_path)
    # bench_devices.spice: beta 100, no resistance, and 576 uA in the stand-in tail on 1 V
    assert columns["i_tail"][0] == pytest.approx(576e-6, rel=1e-3)
    for left, right, tail in zip(columns["i_left"], columns["i_right"], columns["i_tail"]):
        assert left + right == pytest.approx(tail * 100 / 101, rel=1e-4)
    assert columns["i_left"][-1] > 0.999 * columns["i_tail"][-1] * 100 / 101
    assert columns["i_right"][0] > 0.999 * columns["i_tail"][0] * 100 / 101
    assert columns["vid"][0] == pytest.approx(-0.4) and columns["vid"][-1] == pytest.approx(0.4)
    assert max(b - a for a, b in zip(columns["vid"], columns["vid"][1:])) <= 1e-3

    # the higher base is held at L2, so the tail sits one VBE below it
    assert printed["l2_high_v"] < 3.3 - 1.4
    assert printed["tail_vds_v"] == pytest.approx(printed["l2_high_v"] - printed["vbe_on_v"], abs=1e-6)
    load = 260 * 1.45 / 0.5
    i_on = v_dig.interpolate(columns["vid"], columns["i_left"], 0.39)
    # the loads hang one swing above L2, so the conducting device sits near VCB = 0
    top = printed["l2_high_v"] + 0.35
    assert printed["vce_on_v"] == pytest.approx(top - load * i_on - printed["tail_vds_v"], abs=1e-4)

    vdig = v_dig.steering_voltage(columns["vid"], columns["i_left"], columns["i_right"])
    assert vdig == pytest.approx(thermal() * LOG_SHARE, abs=0.05e-3)


def test_the_deck_writes_the_corner_multipliers(tmp_path):
    run_bench(tmp_path, vbic_re=1.5)
    assert v_dig.read_multipliers(tmp_path / "v_dig_corner.txt") == {**WCS, "vbic_re": 1.5}


def test_the_post_script_reads_the_deck_output(tmp_path):
    run_bench(tmp_path)
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vdig_v"] == pytest.approx(thermal() * LOG_SHARE, abs=0.05e-3)
    assert figures["i_tail_ma"] == pytest.approx(0.576, rel=1e-3)


@pytest.mark.parametrize("re_ohm, rb_ohm", [(100, 0), (100, 1000), (50, 2000)])
def test_the_hand_value_lands_on_the_sweep_of_a_resistive_switch(tmp_path, re_ohm, rb_ohm):
    devices, rest = with_params(RESISTIVE, {"re": re_ohm, "rb": rb_ohm})
    assert not rest
    _, columns = run_bench(tmp_path, devices)
    sweep = v_dig.steering_voltage(columns["vid"], columns["i_left"], columns["i_right"])
    i_tail = v_dig.interpolate(columns["vid"], columns["i_tail"], sweep)
    hand = v_dig.hand_voltage(i_tail, 27.0, re_ohm, rb_ohm, 100)
    # The formula takes the whole tail current through RE, where the sweep sees 0.994 of it, so it lies 0.6 % of the
    # resistive part above the sweep; a factor of 2 in any term would miss by more than 10 %.
    assert i_tail * re_ohm > 0.025
    assert hand == pytest.approx(sweep, rel=0.01)
    assert not hand == pytest.approx(thermal() * LOG_SHARE + i_tail * (re_ohm / 2 + rb_ohm / 100), rel=0.01)
