import re
import statistics
import subprocess

import pytest

from tests.benchrun import BIAS_INCLUDE, CASES, FIGURE, ROOT, renamed

DECK = (ROOT / "benches" / "sentinel.spice").read_text()
STANDIN = (CASES / "sentinel_standin.spice").read_text()
COUNT = 16

# The mins of rows sentinel_vbe, sentinel_nmos and sentinel_rppd, a quarter of the hand value at tt
MINIMA = {"vbe_spread_mv": 0.96, "nmos_spread_pct": 0.14, "rppd_spread_pct": 0.54}

# instance prefix, offset parameter, figure
SETS = {
    "vbe": ("XQ", "dvbe", "vbe_spread_mv"),
    "nmos": ("XM", "dw", "nmos_spread_pct"),
    "rppd": ("XR", "dr", "rppd_spread_pct"),
}


def offset(deck, prefix, parameter, values):
    """The deck with parameter=value appended to instance prefix+N for each N: value of values."""
    for number, value in values.items():
        deck, count = re.subn(rf"^({prefix}{number} .*)$", rf"\1 {parameter}={value}", deck, count=1, flags=re.M)
        assert count == 1, f"no instance {prefix}{number}"
    return deck


def run_sentinel(tmp_path, deck=DECK, standin=STANDIN):
    assert BIAS_INCLUDE in deck
    (tmp_path / "standin.spice").write_text(standin)
    (tmp_path / "deck.spice").write_text(deck.replace(BIAS_INCLUDE, ".include standin.spice"))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def expected_spread(name, values):
    """The figure of set name with the given offsets on a set of otherwise equal stand-ins."""
    shifts = [values.get(number, 0.0) for number in range(1, COUNT + 1)]
    if name == "vbe":
        return 1000 * statistics.stdev(shifts)
    currents = [1 + shift for shift in shifts] if name == "nmos" else [1 / (1 + shift) for shift in shifts]
    return 100 * statistics.stdev(currents) / statistics.mean(currents)


def one_off(name, spread, number=COUNT):
    """Offsets that put one device of set name apart, so that the set shows exactly the given spread."""
    # One VBE in sixteen apart by d gives a sample standard deviation of d / 4, and one current c times the others
    # gives 100 (c - 1) / 4 over the mean (15 + c) / 16.
    if name == "vbe":
        return {number: 4 * spread / 1000}
    share = spread / 100
    ratio = (4 + 15 * share) / (4 - share)
    return {number: ratio - 1 if name == "nmos" else 1 / ratio - 1}


def far_off(name, past, number=COUNT):
    """Offsets that put one device of set name past (past > 1) or inside the deck's bound on its distance from the mean."""
    # One device apart by d stands 15 d / 16 from the mean of the sixteen.
    if name == "vbe":
        return {number: 0.1 * 16 / 15 * past}
    share = 0.2 * past
    ratio = (15 + 15 * share) / (15 - share)
    return {number: ratio - 1 if name == "nmos" else 1 / ratio - 1}


# LIMITS

@pytest.mark.parametrize("name", SETS)
@pytest.mark.parametrize("side", [1.01, 0.99])
def test_spread_either_side_of_the_min(tmp_path, name, side):
    prefix, parameter, figure = SETS[name]
    values = one_off(name, side * MINIMA[figure])
    figures = run_sentinel(tmp_path, offset(DECK, prefix, parameter, values))
    assert figures[figure] == pytest.approx(expected_spread(name, values), rel=1e-3)
    assert (figures[figure] >= MINIMA[figure]) == (side > 1)


@pytest.mark.parametrize("name", SETS)
def test_equal_devices_give_zero_spread(tmp_path, name):
    figure = SETS[name][2]
    figures = run_sentinel(tmp_path)
    assert figures[figure] == pytest.approx(0, abs=1e-6)
    assert figures[figure] < MINIMA[figure]


# POSITION

@pytest.mark.parametrize("name", SETS)
@pytest.mark.parametrize("number", [1, COUNT])
def test_one_device_apart_is_seen_first_or_last(tmp_path, name, number):
    prefix, parameter, figure = SETS[name]
    values = one_off(name, 3 * MINIMA[figure], number)
    figures = run_sentinel(tmp_path, offset(DECK, prefix, parameter, values))
    assert figures[figure] == pytest.approx(expected_spread(name, values), rel=1e-3)
    others = [SETS[other][2] for other in SETS if other != name]
    assert all(figures[other] == pytest.approx(0, abs=1e-6) for other in others)


def test_means_of_the_stand_ins(tmp_path):
    figures = run_sentinel(tmp_path)
    assert figures["vbias_v"] == pytest.approx(0.64, abs=1e-6)
    assert figures["nmos_mean_ua"] == pytest.approx(1e6 * 100e-6 * 16 * 0.24 ** 2, rel=1e-3)
    assert figures["rppd_mean_ua"] == pytest.approx(1e6 * 0.35 / (260 * 1.45 / 0.5), rel=1e-3)
    assert 0.5 < figures["vbe_mean_v"] < 1.0


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("node, lost", [("B7", "vbe"), ("VM7", "nmos"), ("VR16", "rppd"), ("VM1", "nmos"), ("B1", "vbe")])
def test_a_missing_vector_gives_no_figure(tmp_path, node, lost):
    figures = run_sentinel(tmp_path, renamed(DECK, node))
    assert SETS[lost][2] not in figures
    mean = {"vbe": "vbe_mean_v", "nmos": "nmos_mean_ua", "rppd": "rppd_mean_ua"}[lost]
    assert mean not in figures


@pytest.mark.parametrize("name", SETS)
@pytest.mark.parametrize("past", [1.05, 0.95])
def test_a_device_far_from_the_mean_gives_no_figure(tmp_path, name, past):
    prefix, parameter, figure = SETS[name]
    figures = run_sentinel(tmp_path, offset(DECK, prefix, parameter, far_off(name, past)))
    assert (figure in figures) == (past < 1)


def test_a_missing_device_gives_no_figure(tmp_path):
    deck = re.sub(r"^XR9 .*\n", "", DECK, flags=re.M)
    figures = run_sentinel(tmp_path, deck)
    assert "rppd_spread_pct" not in figures


def test_a_garbled_stand_in_gives_no_figure(tmp_path):
    standin = STANDIN.replace("{260 * l / w * (1 + dr)}", "{260 * l / w * (1 + dr}")
    figures = run_sentinel(tmp_path, standin=standin)
    assert not any(figure in figures for figure in MINIMA)


# FAULT

def test_zeroed_spread_patch_applies_to_the_deck(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "sentinel.spice").write_text(DECK)
    patch = ROOT / "tests" / "faults" / "mc_spread_zeroed.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = (tmp_path / "benches" / "sentinel.spice").read_text()
    devices = re.findall(r"^X[QMR]\d+ .*$", patched, re.M)
    assert len(devices) == 3 * COUNT
    assert all(line.endswith(" mm_ok=0") for line in devices)
