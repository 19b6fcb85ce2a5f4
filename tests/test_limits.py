import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from benches import limits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "limits.py"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)$", re.M)
LIMITS = {row["figure"].split(".", 1)[1]: row["max"]
          for row in tomllib.loads((ROOT / "signoff" / "plesiosync.limits.toml").read_text())["spec"]
          if row["figure"].startswith("limits.")}

ROLES = (CASES / "limits_roles.toml").read_text()
CELL = (CASES / "limits_cell.spice").read_text()
CARD = (CASES / "limits_hbt.lib").read_text()
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Rows 1 and 2 of tests/cases/limits_waves.dat are settled, row 3 is a crossing, rows 0 and 4 are neither.
SETTLED_ROWS = (1, 2)


def write_waves(path, changes=None, drop=()):
    header, *lines = (CASES / "limits_waves.dat").read_text().splitlines()
    names = header.split()
    table = [[float(value) for value in line.split()] for line in lines]
    for name, change in (changes or {}).items():
        column = names.index(name)
        rows = change.items() if isinstance(change, dict) else ((row, change) for row in range(len(table)))
        for row, value in rows:
            table[row][column] = value
    keep = [column for column, name in enumerate(names) if name not in drop]
    text = [" ".join(names[column] for column in keep)]
    text += [" ".join(f"{row[column]:.10e}" for column in keep) for row in table]
    path.write_text("\n".join(text) + "\n")


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)


def bench_files(tmp_path, changes=None, drop=(), roles=None, cell=None, windows=None, waves=True, card=None,
                temp="27"):
    if waves:
        write_waves(tmp_path / "limits.dat", changes, drop)
    if windows is not False:
        (tmp_path / "limits_windows.txt").write_text(windows or (CASES / "limits_windows.txt").read_text())
    if card is not False:
        (tmp_path / "hbt.lib").write_text(card or CARD)
    (tmp_path / "cell.spice").write_text(cell or (CASES / "limits_cell.spice").read_text())
    (tmp_path / "roles.toml").write_text(roles or (CASES / "limits_roles.toml").read_text())
    shutil.copy(CASES / "limits_deck.spice", tmp_path / "deck.spice")
    arguments = ["--run", str(tmp_path), "--deck", str(tmp_path / "deck.spice"), "--roles", str(tmp_path / "roles.toml"),
                 "--schematic", str(tmp_path / "cell.spice"), "--model", str(tmp_path / "hbt.lib")]
    return arguments + (["--temp", temp] if temp is not None else [])


def figures_of(output):
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    worst = dict(re.findall(r"^worst (\w+): (.*)$", output, re.M))
    return figures, worst


@pytest.fixture
def run_limits(capsys):
    """Figures, worst lines, exit code and error output of benches/limits.py on the small cell."""
    def run(tmp_path, changes=None, **files):
        code = limits.main(bench_files(tmp_path, changes, **files))
        output = capsys.readouterr()
        return *figures_of(output.out), code, output.err
    return run


def settled(value):
    return dict.fromkeys(SETTLED_ROWS, value)


# AVALANCHE

def avalanche_factor(vcb):
    """The weak-avalanche factor of the stand-in card at its TNOM, from its VBIC expression."""
    depth = 0.558 + vcb
    smooth = 0.5 * (math.sqrt(depth ** 2 + 0.01) + depth)
    return 2.40 * smooth * math.exp(-10.81 * smooth ** (0.12 - 1))


def vcb_for(ratio, collector_a, bias_a):
    """VCB at which a device's avalanche current is ratio times the bias current of its driver."""
    low, high = 0.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if collector_a * avalanche_factor(middle) < ratio * bias_a:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# XQ1 is driven by the bench's follower (0.3 mA) and carries 0.3 mA with its base on IN at 2.4 V. XQ3 is driven by
# the follower XQ2 (0.202 mA) and carries 0.2 mA with its base on Y at 2.2 V.
def xq1_at(ratio):
    return {"xdut.x": {4: 2.4 + vcb_for(ratio, 0.3e-3, 0.3e-3)}}


def xq3_at(ratio):
    return {"xdut.z": {4: 2.2 + vcb_for(ratio, 0.2e-3, 0.202e-3)}}


# NOMINAL CELL

def test_the_small_cell_gives_every_figure_inside_its_limit(run_limits, tmp_path):
    figures, worst, code, error = run_limits(tmp_path)
    assert code == 0, error
    assert set(LIMITS) <= set(figures)
    assert figures["vce_settled_max_v"] == pytest.approx(1.4)
    assert figures["vce_current_fed_max_v"] == pytest.approx(0.85)
    assert figures["mos_max_v"] == pytest.approx(1.6)
    assert all(figures[name] <= limit for name, limit in LIMITS.items())
    assert "LIMITS_X1 XM1" in worst["mos_max_v"]


# ONE DEVICE JUST PAST EACH LIMIT

PAST = [
    ("vce_settled_max_v", {"xdut.x": settled(3.21)}, 1.61, "XQ1"),
    ("vce_current_fed_max_v", {"xdut.z": {4: 1.89}}, 1.41, "XQ4"),
    ("vcb_max_v", {"in": {0: -0.81}}, 3.81, "XQ1"),
    ("reverse_ib_ratio_max", xq3_at(0.101), 0.101, "XQ3"),
    ("vbe_reverse_max_v", {"in": {0: 0.59}}, 1.01, "XQ1"),
    ("ic_per_emitter_max_ma", {"@q.xdut.xq2.qnpn13g2[ic]": {0: 6.02e-3}}, 3.01, "XQ2"),
    ("mos_max_v", {"xdut.tail": {0: 1.66}}, 1.66, "XM1"),
    ("mos_max_v", {"xdut.vb2": {4: 1.64}}, 1.66, "XM2"),
]


@pytest.mark.parametrize("figure, changes, expected, device", PAST)
def test_one_device_past_its_limit_gives_a_figure_past_it(run_limits, tmp_path, figure, changes, expected, device):
    figures, worst, code, error = run_limits(tmp_path, changes)
    assert code == 0, error
    assert figures[figure] == pytest.approx(expected, rel=1e-5)
    assert figures[figure] > LIMITS[figure]
    assert f"LIMITS_X1 {device} (xdut)" in worst[figure]


def test_the_avalanche_current_is_neither_the_terminal_base_current_nor_below_zero(run_limits, tmp_path):
    figures, worst, _, _ = run_limits(tmp_path, {"@q.xdut.xq3.qnpn13g2[ib]": {4: -20.3e-6}})
    assert figures["reverse_ib_terminal_ratio_max"] == pytest.approx(20.3 / 202)
    assert "LIMITS_X1 XQ3 (xdut)" in worst["reverse_ib_terminal_ratio_max"]
    assert figures["reverse_ib_ratio_max"] < 1e-3
    figures, _, _, _ = run_limits(tmp_path, {**xq3_at(0.2), "@q.xdut.xq3.qnpn13g2[ic]": {4: -0.2e-3}})
    assert figures["reverse_ib_ratio_max"] < 1e-3


def test_self_heating_raises_the_avalanche_current(run_limits, tmp_path):
    figures, _, _, _ = run_limits(tmp_path, xq3_at(0.05))
    cool = figures["reverse_ib_ratio_max"]
    figures, _, _, _ = run_limits(tmp_path, {**xq3_at(0.05), "xdut.xq3.t": {4: 20.0}})
    assert cool == pytest.approx(0.05, rel=1e-5)
    assert figures["reverse_ib_ratio_max"] > 1.05 * cool


def test_the_avalanche_current_grows_with_temperature(run_limits, tmp_path):
    figures, _, _, _ = run_limits(tmp_path, xq3_at(0.05), temp="-40")
    cold = figures["reverse_ib_ratio_max"]
    figures, _, _, _ = run_limits(tmp_path, xq3_at(0.05), temp="125")
    assert cold < 0.05 < figures["reverse_ib_ratio_max"]


def test_a_reverse_base_current_outside_the_held_windows_is_not_held(run_limits, tmp_path):
    figures, _, _, _ = run_limits(tmp_path, {"@q.xdut.xq3.qnpn13g2[ib]": {4: -20.3e-6}})
    assert figures["reverse_ib_held_ratio_max"] == 0
    figures, worst, _, _ = run_limits(tmp_path, {"@q.xdut.xq3.qnpn13g2[ib]": {3: -20.3e-6}})
    assert figures["reverse_ib_held_ratio_max"] == pytest.approx(20.3 / 202)
    assert "crossing, split" in worst["reverse_ib_held_ratio_max"]


def test_the_load_current_is_the_bias_of_a_resistor_driven_base(run_limits, tmp_path):
    # XR1 feeds the collector of XQ1 only, so XQ1's 0.3 mA is the bias of XQ2, which carries 0.2 mA under VCC
    figures, worst, _, _ = run_limits(tmp_path, {"xdut.x": {0: 3.3 - vcb_for(0.101, 0.2e-3, 0.3e-3)}})
    assert figures["reverse_ib_ratio_max"] == pytest.approx(0.101, rel=1e-5)
    assert "LIMITS_X1 XQ2 (xdut)" in worst["reverse_ib_ratio_max"]
    assert "resistor driver" in worst["reverse_ib_ratio_max"]


def test_a_bias_column_in_the_role_table_overrides_the_driver(run_limits, tmp_path):
    roles = ROLES.replace('XQ3 = {base = "follower", driver = "XQ2"}',
                          'XQ3 = {base = "vbias", bias = "@q.{instance}.xq1.qnpn13g2[ic]"}')
    changes = {"xdut.z": {4: 2.2 + vcb_for(0.101, 0.2e-3, 0.3e-3)}}
    figures, worst, _, _ = run_limits(tmp_path, changes, roles=roles)
    assert figures["reverse_ib_ratio_max"] == pytest.approx(0.101, rel=1e-5)
    assert "vbias driver" in worst["reverse_ib_ratio_max"]


# XR2 pulls down the emitter of the follower XQ2 and feeds no collector, as a follower drives a base through a resistor
CELL_WITH_PULL_DOWN = CELL.replace(".ends", "XR2 Y VEE VEE rppd w=0.5e-6 l=2e-6 m=1 b=0\n.ends")
THROUGH_PULL_DOWN = 'XQ3 = {base = "resistor", driver = "XR2", bias = "@q.{instance}.xq2.qnpn13g2[ie]"}'


def test_a_least_bias_current_in_the_role_table_is_the_bias(run_limits, tmp_path):
    # a divider carries no column, so its least current stands for the bias of the base it drives
    roles = ROLES.replace('XQ3 = {base = "follower", driver = "XQ2"}',
                          'XQ3 = {base = "resistor", driver = "XR2", bias_ua = 150}')
    figures, worst, code, error = run_limits(tmp_path, {"xdut.z": {4: 2.2 + vcb_for(0.101, 0.2e-3, 0.15e-3)}},
                                             roles=roles, cell=CELL_WITH_PULL_DOWN)
    assert code == 0, error
    assert figures["reverse_ib_ratio_max"] == pytest.approx(0.101, rel=1e-5)
    assert "over 0.1500 mA of its resistor driver" in worst["reverse_ib_ratio_max"]


def test_a_resistor_that_feeds_no_collector_takes_its_bias_column(run_limits, tmp_path):
    roles = ROLES.replace('XQ3 = {base = "follower", driver = "XQ2"}', THROUGH_PULL_DOWN)
    figures, worst, code, error = run_limits(tmp_path, xq3_at(0.101), roles=roles, cell=CELL_WITH_PULL_DOWN)
    assert code == 0, error
    assert figures["reverse_ib_ratio_max"] == pytest.approx(0.101, rel=1e-5)
    assert "resistor driver" in worst["reverse_ib_ratio_max"]


def test_settled_vce_outside_the_settled_windows_does_not_count(run_limits, tmp_path):
    figures, _, _, _ = run_limits(tmp_path, {"xdut.x": {3: 3.21, 4: 3.21}})
    assert figures["vce_settled_max_v"] == pytest.approx(1.4)


def test_settled_vce_of_a_device_that_does_not_conduct_does_not_count(run_limits, tmp_path):
    # in row 1 XQ1 carries 9 uA at 1.61 V, in row 2 its nominal 0.3 mA at 1.4 V
    figures, worst, _, _ = run_limits(tmp_path, {"xdut.x": {1: 3.21}, "@q.xdut.xq1.qnpn13g2[ic]": {1: 9e-6}})
    assert figures["vce_settled_max_v"] == pytest.approx(1.4)
    assert "at 2.000 ns" in worst["vce_settled_max_v"]


def test_collector_current_is_taken_per_emitter(run_limits, tmp_path):
    figures, _, _, _ = run_limits(tmp_path, {"@q.xdut.xq2.qnpn13g2[ic]": {0: 5.9e-3}})
    assert figures["ic_per_emitter_max_ma"] == pytest.approx(2.95)


# THE LARGER OF TWO DEVICES, IN BOTH ORDERS

ORDERS = [
    ("vce_settled_max_v", {"xdut.x": settled(3.15), "xdut.y": settled(1.85)}, 1.55, "XQ1"),
    ("vce_settled_max_v", {"xdut.x": settled(3.05), "xdut.y": settled(1.75)}, 1.55, "XQ2"),
    ("vbe_reverse_max_v", {"in": {0: 1.2}, "xdut.y": {0: 1.3}}, 0.4, "XQ1"),
    ("vbe_reverse_max_v", {"in": {0: 1.3}, "xdut.y": {0: 1.2}}, 0.4, "XQ3"),
    ("reverse_ib_ratio_max", {**xq1_at(0.06), **xq3_at(0.04)}, 0.06, "XQ1"),
    ("reverse_ib_ratio_max", {**xq1_at(0.04), **xq3_at(0.06)}, 0.06, "XQ3"),
    ("mos_max_v", {"xdut.tail": 1.5, "xdut.vb2": 1.9}, 1.5, "XM1"),
    ("mos_max_v", {"xdut.tail": 1.4, "xdut.vb2": 1.8}, 1.5, "XM2"),
]


@pytest.mark.parametrize("figure, changes, expected, device", ORDERS)
def test_the_larger_of_two_devices_is_taken_in_both_orders(run_limits, tmp_path, figure, changes, expected, device):
    figures, worst, _, _ = run_limits(tmp_path, changes)
    assert figures[figure] == pytest.approx(expected, rel=1e-5)
    assert f"LIMITS_X1 {device} (xdut)" in worst[figure]


# CHECKS THAT CAN'T RUN

def without_line(text, start):
    lines = text.splitlines(keepends=True)
    assert any(line.startswith(start) for line in lines)
    return "".join(line for line in lines if not line.startswith(start))


BROKEN = {
    "no waveforms": {"waves": False},
    "no windows": {"windows": False},
    "a missing current column": {"drop": ("@q.xdut.xq3.qnpn13g2[ib]",)},
    "a missing node column": {"drop": ("xdut.z",)},
    "a missing bench driver column": {"drop": ("@q.xin.qnpn13g2[ie]",)},
    "a missing role": {"roles": without_line(ROLES, "XQ4")},
    "a role of no device": {"roles": ROLES + 'XQ9 = {base = "pin"}\n'},
    "an unknown base kind": {"roles": ROLES.replace('"diode"', '"mirror"')},
    "a base on VBIAS with no bias column": {
        "roles": ROLES.replace('base = "follower", driver = "XQ2"', 'base = "vbias"'),
    },
    "a follower that drives another net": {"roles": ROLES.replace('driver = "XQ2"', 'driver = "XQ1"')},
    "a device the bench does not judge": {"cell": CELL.replace(".ends", "C1 X VEE 1f\n.ends")},
    "an empty settled window": {"windows": "settled 1.2e-9 1.8e-9 between_rows\n"},
    "no settled window": {"windows": "crossing 2.5e-9 3.5e-9 split\n"},
    "a window line that does not parse": {"windows": "settled 1e-9 2e-9\n"},
    "a cell with no current-fed device": {
        "cell": CELL.replace("XQ4 VCC VCC Z VEE npn13G2 Nx=1", "XR4 VCC Z VEE rppd w=0.5e-6 l=2e-6 m=1 b=0"),
        "roles": without_line(ROLES, "XQ4"),
    },
    "a cell without an instance": {"cell": CELL.replace("LIMITS_X1", "LIMITS_X2")},
    "a resistor that feeds no collector, with no bias column": {
        "roles": ROLES.replace('XQ3 = {base = "follower", driver = "XQ2"}',
                               THROUGH_PULL_DOWN.replace(', bias = "@q.{instance}.xq2.qnpn13g2[ie]"', "")),
        "cell": CELL_WITH_PULL_DOWN,
    },
    "a missing thermal node column": {"drop": ("xdut.xq3.t",)},
    "no model file": {"card": False},
    "a least bias current beside a bias column": {
        "roles": ROLES.replace('XQ3 = {base = "follower", driver = "XQ2"}', THROUGH_PULL_DOWN[:-1] + ', bias_ua = 150}'),
        "cell": CELL_WITH_PULL_DOWN,
    },
    "a least bias current of zero": {
        "roles": ROLES.replace('XQ3 = {base = "follower", driver = "XQ2"}',
                               'XQ3 = {base = "resistor", driver = "XR2", bias_ua = 0}'),
        "cell": CELL_WITH_PULL_DOWN,
    },
    "a least bias current that is no number": {
        "roles": ROLES.replace('XQ3 = {base = "follower", driver = "XQ2"}',
                               'XQ3 = {base = "resistor", driver = "XR2", bias_ua = "150"}'),
        "cell": CELL_WITH_PULL_DOWN,
    },
    "a model file with a missing parameter": {"card": without_line(CARD, "+ avc2")},
    "a model parameter that does not parse": {"card": CARD.replace("+ avc1 = 2.40", "+ avc1 = '2.4*vbic_avc'")},
    "a model parameter set twice": {"card": CARD.replace("+ mc = 0.12", "+ mc = 0.12 mc = 0.2")},
    "a model file without the device": {"card": CARD.replace(".subckt npn13G2 c", ".subckt npn13G2x c")},
    "no temperature": {"temp": None},
    "a temperature that does not parse": {"temp": "hot"},
}


@pytest.mark.parametrize("case", BROKEN)
def test_a_check_that_cannot_run_fails_with_no_figure(run_limits, tmp_path, case):
    figures, _, code, error = run_limits(tmp_path, **BROKEN[case])
    assert code != 0
    assert figures == {}
    assert error.startswith("limits: ")


def test_a_model_file_with_a_missing_parameter_names_it(run_limits, tmp_path):
    figures, _, code, error = run_limits(tmp_path, card=without_line(CARD, "+ tavc"))
    assert code != 0
    assert figures == {}
    assert "has no tavc" in error


@pytest.mark.parametrize("garbage", ["short", "word", "nan"])
def test_a_waveform_line_that_does_not_parse_fails_with_no_figure(run_limits, tmp_path, garbage):
    write_waves(tmp_path / "limits.dat")
    width = len((tmp_path / "limits.dat").read_text().split("\n", 1)[0].split())
    line = {"short": "5e-9 2.4", "word": "5e-9" + " abc" * (width - 1), "nan": "5e-9" + " nan" * (width - 1)}[garbage]
    with (tmp_path / "limits.dat").open("a") as waves:
        waves.write(line + "\n")
    figures, _, code, error = run_limits(tmp_path, waves=False)
    assert code != 0
    assert figures == {}
    assert "does not parse" in error


def with_copy_of(path, name, offset):
    header, *lines = path.read_text().splitlines()
    column = header.split().index(name)
    lines = [f"{line} {float(line.split()[column]) + offset:.10e}" for line in lines]
    path.write_text("\n".join([f"{header} {name}"] + lines) + "\n")


def test_a_column_written_twice_with_equal_values_is_one_column(run_limits, tmp_path):
    write_waves(tmp_path / "limits.dat")
    with_copy_of(tmp_path / "limits.dat", "@q.xdut.xq1.qnpn13g2[ib]", 0.0)
    figures, _, code, error = run_limits(tmp_path, waves=False)
    assert code == 0, error
    assert figures["vce_settled_max_v"] == pytest.approx(1.4)


def test_a_column_written_twice_with_different_values_fails_with_no_figure(run_limits, tmp_path):
    write_waves(tmp_path / "limits.dat")
    with_copy_of(tmp_path / "limits.dat", "@q.xdut.xq1.qnpn13g2[ib]", -1e-6)
    figures, _, code, error = run_limits(tmp_path, waves=False)
    assert code != 0
    assert figures == {}
    assert "more than once" in error


# AS SIGNOFF RUNS IT

def test_the_script_run_as_a_post_step_prints_figures_and_its_point(tmp_path):
    arguments = bench_files(tmp_path)
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "-40"}
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments[2:]], capture_output=True, text=True,
                            env=environment)
    figures, worst = figures_of(result.stdout)
    assert result.returncode == 0, result.stderr
    assert set(LIMITS) <= set(figures)
    assert worst["vcb_max_v"].endswith("; corner ss, temp -40")


def test_the_script_run_as_a_post_step_exits_non_zero_without_its_files(tmp_path):
    arguments = bench_files(tmp_path, waves=False)
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# THE FORMULA AGAINST NGSPICE

def test_the_avalanche_formula_agrees_with_the_base_current_of_ngspice(tmp_path):
    card = KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"
    deck = (CASES / "limits_avalanche.spice").read_text().replace("/opt/pdk/ihp-sg13g2", str(KIT))
    (tmp_path / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    points = {}
    for line in result.stdout.splitlines():
        if line.startswith("point "):
            celsius, vcb, vbe, collector, base, inner = map(float, line.split()[1:])
            points[celsius, vcb] = (vbe, collector, base, inner)
    assert len(points) == 6, result.stdout

    for celsius in (-40.0, 27.0, 125.0):
        avalanche = limits.Avalanche(limits.read_card(card), celsius)
        vbe, collector, base_low, _ = points[celsius, 0.3]
        _, collector, base_high, inner = points[celsius, 2.0]
        simulated = base_low - base_high

        # The bench's estimate, from terminal values, may only lie above the card's current.
        estimate = collector * avalanche.factor(-2.0)
        assert 1.0 < estimate / simulated < 1.25

        # From the internal collector and the current that the card multiplies, it must agree closely.
        factor = avalanche.factor(vbe - inner)
        assert collector * factor / (1 + factor) == pytest.approx(simulated, rel=0.02)
