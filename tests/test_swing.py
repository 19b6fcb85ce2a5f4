import os
import re
import shutil
import subprocess
import sys

import pytest

from benches import swing
from benches.limits import BenchError
from tests.benchrun import (BIAS_INCLUDE, C2C_INCLUDE, CASES, FIGURE, INVERTER_LOAD, LATCH_INCLUDE, ROOT, STDCELL_INCLUDE,
                            renamed, run_deck, with_params)

DECK = ROOT / "benches" / "swing.spice"
START, SLOT, SLOTS = 100e-9, 1.5e-9, 15
VDIG = swing.VDIG_BOUND["tt", 27]
SWING = 0.35
VDD, VEE = 1.2, 0.01
RAIL_LIMIT = 0.1 * (VDD - VEE)
TAP = 0.361
READ_BEFORE_END = 50e-12
LOOK_BACK = 0.3e-9
SETTLED_V = 5e-3

# sck sld sdd sr sa, then the latch's Q, the flop's master and the flop's Q that follow
SEQUENCE = [
    (0, 0, 0, 1, 0, 0, 0, 0),
    (0, 0, 1, 1, 0, 0, 0, 0),
    (1, 0, 1, 1, 1, 0, 0, 0),
    (1, 1, 0, 1, 1, 1, 0, 0),
    (1, 1, 0, 0, 1, 1, 0, 0),
    (1, 1, 1, 0, 1, 1, 0, 0),
    (0, 1, 1, 0, 1, 1, 1, 0),
    (1, 1, 1, 0, 1, 1, 1, 1),
    (1, 0, 0, 0, 0, 0, 1, 1),
    (0, 0, 0, 0, 0, 0, 0, 1),
    (0, 1, 1, 0, 0, 0, 1, 1),
    (0, 1, 0, 0, 0, 0, 0, 1),
    (1, 1, 0, 0, 1, 1, 0, 0),
    (0, 1, 0, 0, 1, 1, 0, 0),
    (0, 0, 0, 0, 1, 1, 0, 0),
]
CONTROLS = ("sck", "sld", "sdd", "sr", "sa")


# SYNTHETIC WAVES

def set_pair(values, plus, minus, difference, level=3.0):
    values[plus] = level + difference / 2
    values[minus] = level - difference / 2


def levels(sequence=SEQUENCE, swing_v=SWING):
    """Every vector the post script reads, slot by slot, for cells that follow the sequence at a full swing."""
    table = []
    for *controls, latch, master, flop in sequence:
        bits = dict(zip(CONTROLS, controls))
        values = {"v(vb4)": 0.64, "v(vdd)": VDD, "v(vee)": VEE}
        values.update({f"v({name})": float(bit) for name, bit in bits.items()})
        difference = {0: -swing_v, 1: swing_v}

        set_pair(values, "v(xlat.x)", "v(xlat.xn)", difference[latch])
        set_pair(values, "v(lq)", "v(lqn)", difference[latch], 2.1)
        set_pair(values, "v(xlat.ckl)", "v(xlat.ckln)", difference[bits["sck"]], 1.7)

        set_pair(values, "v(xdff.mx)", "v(xdff.mxn)", difference[master])
        set_pair(values, "v(xdff.mq)", "v(xdff.mqn)", difference[master], 2.1)
        set_pair(values, "v(xdff.sx)", "v(xdff.sxn)", difference[flop])
        set_pair(values, "v(dq)", "v(dqn)", difference[flop], 2.1)
        set_pair(values, "v(xdff.ckl)", "v(xdff.ckln)", difference[bits["sck"]], 1.7)

        set_pair(values, "v(xc2c.c)", "v(xc2c.cn)", difference[bits["sa"]])
        set_pair(values, "v(xc2c.f)", "v(xc2c.fn)", difference[bits["sa"]], 2.1)
        set_pair(values, "v(xc2c.g)", "v(xc2c.gn)", TAP * difference[bits["sa"]], TAP * 2.1)
        values["v(xc2c.o)"] = values["v(y)"] = VDD if bits["sa"] else VEE
        table.append(values)
    return table


def waves(table, earlier=None):
    """Columns holding each slot's values at its start, look-back, read and end times.

    earlier maps (slot, vector) to the value at the slot's start and look-back, where it differs from the read.
    """
    earlier = earlier or {}
    bounds = [START + index * SLOT for index in range(len(table) + 1)]
    columns = {"time": [], **{name: [] for name in table[0]}}
    for index, values in enumerate(table, 1):
        read = bounds[index] - READ_BEFORE_END
        for moment, time in enumerate((bounds[index - 1], read - LOOK_BACK, read, bounds[index])):
            columns["time"].append(time)
            for name, value in values.items():
                columns[name].append(earlier.get((index, name), value) if moment < 2 else value)
    return columns


def write_waves(folder, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.12e}" for name in names) for row in range(len(columns["time"]))]
    (folder / swing.WAVES).write_text("\n".join(lines) + "\n")


@pytest.fixture
def post(tmp_path, monkeypatch, capsys):
    """Run the post script in-process on columns written to a run folder; figures, exit code, output, errors."""
    def run(columns, corner="tt", temp="27", deck=None):
        write_waves(tmp_path, columns)
        if deck is not False:
            (tmp_path / "run.sp").write_text(DECK.read_text() if deck is None else deck)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        monkeypatch.setenv("SIGNOFF_SEED", "7")
        if temp is None:
            monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_TEMP", temp)
        code = swing.main()
        printed = capsys.readouterr()
        figures = {name: float(value) for name, value in FIGURE.findall(printed.out)}
        return figures, code, printed.out, printed.err
    return run


def misses(out):
    return [line for line in out.splitlines() if line.startswith("miss: ")]


def least(out, cell):
    return re.search(rf"^least margin of {cell}: (.*)$", out, re.M).group(1)


# DECK SEQUENCE

def test_the_sequence_follows_the_deck():
    text = DECK.read_text().replace("\n+", " ")
    for column, name in enumerate(CONTROLS):
        source = re.search(rf"^V{name} {name} 0 pwl\((.*)\)$", text, re.M | re.I).group(1)
        level = int(re.match(r"0 ([01])", source).group(1))
        edges = re.findall(r"\{start \+ (\d+) \* slot \+ edge\} ([01])", source)
        edges = {int(slot): int(bit) for slot, bit in edges}
        bits = []
        for index in range(1, SLOTS + 1):
            level = edges.get(index - 1, level)
            bits.append(level)
        assert bits == [row[column] for row in SEQUENCE], name


def test_the_slots_are_read_from_the_deck():
    assert swing.read_slots(DECK) == pytest.approx((START, SLOT, SLOTS))


# NOMINAL CELLS

def test_cells_that_follow_the_sequence_pass(post):
    figures, code, out, _ = post(waves(levels()))
    assert code == 0
    assert figures["vdig_v"] == pytest.approx(VDIG)
    for cell in ("CMLLAT_X1", "CMLDFFR_X1"):
        assert figures[f"{cell}_pass"] == 1
        assert figures[f"{cell}_margin_v"] == pytest.approx(SWING - VDIG, abs=1e-4)
    assert figures["CML2CMOS_X1_pass"] == 1
    assert figures["CML2CMOS_X1_margin_v"] == pytest.approx(RAIL_LIMIT, abs=1e-4)
    assert figures["CML2CMOS_X1_drive_min_v"] == pytest.approx(TAP * SWING, abs=1e-4)
    assert figures["CMLDFFR_X1_d4_mx_v"] == pytest.approx(SWING, abs=1e-4)
    assert figures["CMLDFFR_X1_d4_mq_v"] == pytest.approx(SWING, abs=1e-4)
    assert misses(out) == []


@pytest.mark.parametrize("corner, temp", sorted(swing.VDIG_BOUND))
def test_the_bound_follows_the_corner_and_temperature(post, corner, temp):
    figures, code, _, _ = post(waves(levels()), corner=corner, temp=f"{temp:.1f}")
    assert code == 0
    assert figures["vdig_v"] == pytest.approx(swing.VDIG_BOUND[corner, temp], abs=1e-4)
    assert figures["CMLLAT_X1_margin_v"] == pytest.approx(SWING - swing.VDIG_BOUND[corner, temp], abs=1e-4)


# PAIRS AGAINST V_DIG

# cell, pair, nodes, slot, state and the sign of the pair there
EDGE_PAIRS = {
    "latch X": ("CMLLAT_X1", "X/XN", ("v(xlat.x)", "v(xlat.xn)"), 11, "CK0 D1 Q0", -1),
    "flop SX": ("CMLDFFR_X1", "SX/SXN", ("v(xdff.sx)", "v(xdff.sxn)"), 9, "R0 CK1 D0 Q1", 1),
    "converter C": ("CML2CMOS_X1", "C/CN", ("v(xc2c.c)", "v(xc2c.cn)"), 3, "A1", 1),
}


@pytest.mark.parametrize("case", EDGE_PAIRS)
def test_a_pair_just_inside_v_dig_passes(post, case):
    cell, pair, nodes, slot, state, sign = EDGE_PAIRS[case]
    table = levels()
    set_pair(table[slot - 1], *nodes, sign * (VDIG + 1e-3))
    figures, code, out, _ = post(waves(table))
    assert code == 0
    assert figures[f"{cell}_pass"] == 1
    assert figures[f"{cell}_margin_v"] == pytest.approx(1e-3, abs=1e-4)
    assert least(out, cell).startswith(f"{pair} in slot {slot} ({state})")
    assert misses(out) == []


@pytest.mark.parametrize("case", EDGE_PAIRS)
def test_a_pair_just_past_v_dig_misses_and_is_named(post, case):
    cell, pair, nodes, slot, state, sign = EDGE_PAIRS[case]
    table = levels()
    set_pair(table[slot - 1], *nodes, sign * (VDIG - 1e-3))
    figures, code, out, _ = post(waves(table))
    assert code == 0
    assert figures[f"{cell}_pass"] == 0
    assert figures[f"{cell}_margin_v"] == pytest.approx(-1e-3, abs=1e-4)
    assert misses(out) == [f"miss: sample 7, {cell}, {pair}, slot {slot} ({state}), "
                           f"{sign * (VDIG - 1e-3):+.4f} V, margin -0.0010 V"]
    others = {"CMLLAT_X1", "CMLDFFR_X1", "CML2CMOS_X1"} - {cell}
    assert all(figures[f"{other}_pass"] == 1 for other in others)


# two judged places, each as nodes, slot and sign, with the least one's text
LEAST_CASES = {
    "two pairs in one state": ("CMLLAT_X1", (("v(xlat.x)", "v(xlat.xn)"), 11, -1, "X/XN in slot 11 (CK0 D1 Q0)"),
                               (("v(xlat.ckl)", "v(xlat.ckln)"), 11, -1, "CKL/CKLN in slot 11 (CK0 D1 Q0)")),
    "two pairs in two states": ("CMLDFFR_X1", (("v(xdff.mx)", "v(xdff.mxn)"), 7, 1, "MX/MXN in slot 7 (R0 CK0 D1 Q0)"),
                                (("v(xdff.sx)", "v(xdff.sxn)"), 9, 1, "SX/SXN in slot 9 (R0 CK1 D0 Q1)")),
}


@pytest.mark.parametrize("first, second", [(0.20, 0.25), (0.25, 0.20)])
@pytest.mark.parametrize("case", LEAST_CASES)
def test_the_least_margin_is_picked_in_both_orders(post, case, first, second):
    cell, *places = LEAST_CASES[case]
    table = levels()
    for (nodes, slot, sign, _), value in zip(places, (first, second)):
        set_pair(table[slot - 1], *nodes, sign * value)
    figures, code, out, _ = post(waves(table))
    assert code == 0
    assert figures[f"{cell}_pass"] == 1
    assert figures[f"{cell}_margin_v"] == pytest.approx(0.20 - VDIG, abs=1e-4)
    text = places[0][3] if first < second else places[1][3]
    assert least(out, cell).startswith(text)


# D4 EXEMPTION

def master_at_rest(slot, value=0.004):
    table = levels()
    set_pair(table[slot - 1], "v(xdff.mx)", "v(xdff.mxn)", value)
    set_pair(table[slot - 1], "v(xdff.mq)", "v(xdff.mqn)", value, 2.1)
    return table


def test_the_master_at_rest_with_reset_clock_low_and_d_high_is_reported_not_judged(post):
    figures, code, out, _ = post(waves(master_at_rest(2)))
    assert code == 0
    assert figures["CMLDFFR_X1_pass"] == 1
    assert figures["CMLDFFR_X1_margin_v"] == pytest.approx(SWING - VDIG, abs=1e-4)
    assert figures["CMLDFFR_X1_d4_mx_v"] == pytest.approx(0.004, abs=1e-4)
    assert figures["CMLDFFR_X1_d4_mq_v"] == pytest.approx(0.004, abs=1e-4)
    assert misses(out) == []


@pytest.mark.parametrize("slot, state", [(1, "R1 CK0 D0"), (3, "R1 CK1 D1"), (7, "R0 CK0 D1 Q0"), (11, "R0 CK0 D1 Q1")])
def test_the_master_at_rest_in_any_other_state_fails(post, slot, state):
    figures, code, out, _ = post(waves(master_at_rest(slot)))
    assert code == 0
    assert figures["CMLDFFR_X1_pass"] == 0
    assert figures["CMLDFFR_X1_margin_v"] == pytest.approx(0.004 - VDIG, abs=1e-4)
    assert figures["CMLDFFR_X1_d4_mx_v"] == pytest.approx(SWING, abs=1e-4)
    named = {line.split(", ")[2] for line in misses(out) if f"slot {slot} ({state})" in line}
    assert named == {"MX/MXN", "MQ/MQN"}


# CONVERTER OUTPUT

@pytest.mark.parametrize("node, name", [("v(xc2c.o)", "O"), ("v(y)", "Y")])
@pytest.mark.parametrize("slot, state", [(3, "A1"), (9, "A0")])
@pytest.mark.parametrize("offset", [-1e-3, 1e-3])
def test_the_converter_output_against_its_rail(post, node, name, slot, state, offset):
    table = levels()
    distance = RAIL_LIMIT + offset
    table[slot - 1][node] = VDD - distance if state == "A1" else VEE + distance
    figures, code, out, _ = post(waves(table))
    assert code == 0
    assert figures["CML2CMOS_X1_pass"] == (offset < 0)
    assert figures["CML2CMOS_X1_margin_v"] == pytest.approx(-offset, abs=1e-4)
    assert least(out, "CML2CMOS_X1").startswith(f"{name} in slot {slot} ({state})")


# SETTLING

# moving vector, slot and cell
MOVING = {
    "latch X": ("v(xlat.x)", 11, "CMLLAT_X1"),
    "flop MQ": ("v(xdff.mq)", 8, "CMLDFFR_X1"),
    "converter O": ("v(xc2c.o)", 9, "CML2CMOS_X1"),
}


@pytest.mark.parametrize("drift, passed", [(4e-3, True), (6e-3, False)])
@pytest.mark.parametrize("case", MOVING)
def test_a_value_still_moving_over_the_look_back(post, case, drift, passed):
    vector, slot, cell = MOVING[case]
    earlier = {(slot, vector): levels()[slot - 1][vector] - drift}
    figures, code, out, _ = post(waves(levels(), earlier))
    assert code == 0
    assert figures[f"{cell}_pass"] == passed
    if not passed:
        assert figures[f"{cell}_margin_v"] == pytest.approx(SETTLED_V - drift, abs=1e-4)
        assert len(misses(out)) == 1 and f"slot {slot}" in misses(out)[0]


@pytest.mark.parametrize("drift", [1.5e-3, -1.5e-3])
def test_vbias_within_its_settling_passes(post, drift):
    table = levels()
    for index, values in enumerate(table):
        values["v(vb4)"] += drift * index / (SLOTS - 1)
    figures, code, _, _ = post(waves(table))
    assert code == 0
    assert figures["CMLLAT_X1_pass"] == 1


@pytest.mark.parametrize("drift", [2.5e-3, -2.5e-3])
def test_vbias_still_moving_leaves_no_figure(post, drift):
    table = levels()
    for index, values in enumerate(table):
        values["v(vb4)"] += drift * index / (SLOTS - 1)
    figures, code, out, err = post(waves(table))
    assert code != 0
    assert figures == {}
    assert out == ""
    assert err.startswith("swing: VBIAS moves")


# LOGIC

# cell, its output, the slot flipped and the state it then shows
FLIPPED = {
    "latch": ("CMLLAT_X1", ("v(lq)", "v(lqn)"), 12, "CK0 D1 Q1"),
    "flop": ("CMLDFFR_X1", ("v(dq)", "v(dqn)"), 10, "R0 CK0 D0 Q0"),
}


@pytest.mark.parametrize("case", FLIPPED)
def test_a_wrong_output_fails(post, case):
    cell, nodes, slot, state = FLIPPED[case]
    table = levels()
    set_pair(table[slot - 1], *nodes, table[slot - 1][nodes[1]] - table[slot - 1][nodes[0]], 2.1)
    figures, code, out, _ = post(waves(table))
    assert code == 0
    assert figures[f"{cell}_pass"] == 0
    assert figures[f"{cell}_margin_v"] == pytest.approx(-1.0)
    assert least(out, cell).startswith(f"logic Q/QN in slot {slot} ({state})")
    assert [line.split(", ")[1:4] for line in misses(out)] == [[cell, "logic Q/QN", f"slot {slot} ({state})"]]


# COVERAGE

# control bits changed as (slot, control, bit), and the state that is then never reached
UNREACHED = {
    "latch": ([(15, "sld", 1)], "CMLLAT_X1: states not reached: CK0 D0 Q1"),
    "latch only before its first transparent phase": ([(10, "sld", 1)], "CMLLAT_X1: states not reached: CK0 D0 Q0"),
    "flop released": ([(6, "sdd", 0)], "CMLDFFR_X1: states not reached: R0 CK1 D1 Q0"),
    "flop in reset": ([(2, "sdd", 0)], "CMLDFFR_X1: states not reached: R1 CK0 D1"),
    "converter": ([(slot, "sa", 1) for slot in range(1, SLOTS + 1)], "CML2CMOS_X1: states not reached: A0"),
}


@pytest.mark.parametrize("case", UNREACHED)
def test_a_required_state_never_reached_leaves_no_figure(post, case):
    changes, message = UNREACHED[case]
    sequence = [list(row) for row in SEQUENCE]
    for slot, control, bit in changes:
        sequence[slot - 1][CONTROLS.index(control)] = bit
    figures, code, out, err = post(waves(levels(sequence)))
    assert code != 0
    assert figures == {}
    assert out == ""
    assert err.strip() == f"swing: {message}"


# WAVEFORM FILE

def test_read_waves_reads_back_the_columns_with_equal_neighbouring_times(tmp_path):
    columns = waves(levels())
    assert any(later == earlier for earlier, later in zip(columns["time"], columns["time"][1:]))
    write_waves(tmp_path, columns)
    read = swing.read_waves(tmp_path / swing.WAVES)
    assert set(read) == set(columns)
    for name, values in columns.items():
        assert read[name] == pytest.approx(values, rel=1e-11)


def edited(tmp_path, edit):
    write_waves(tmp_path, waves(levels()))
    path = tmp_path / swing.WAVES
    lines = path.read_text().splitlines()
    lines = edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_field(line, column, text):
    fields = line.split()
    fields[column] = text
    return " ".join(fields)


BROKEN_WAVES = {
    "a word": lambda lines: lines[:9] + [replace_field(lines[9], 3, "abc")] + lines[10:],
    "a short line": lambda lines: lines[:9] + [" ".join(lines[9].split()[:-1])] + lines[10:],
    "a long line": lambda lines: lines[:9] + [lines[9] + " 1.0"] + lines[10:],
    "a nan": lambda lines: lines[:9] + [replace_field(lines[9], 7, "nan")] + lines[10:],
    "an inf": lambda lines: lines[:9] + [replace_field(lines[9], 7, "inf")] + lines[10:],
    "falling time": lambda lines: lines[:9] + [lines[10], lines[9]] + lines[11:],
    "no time column": lambda lines: [lines[0].replace("time", "t", 1)] + lines[1:],
    "a name twice": lambda lines: [lines[0].replace("v(sr)", "v(sa)", 1)] + lines[1:],
    "one point": lambda lines: lines[:2],
    "no header": lambda lines: lines[1:],
}


@pytest.mark.parametrize("case", BROKEN_WAVES)
def test_read_waves_fails_on_a_broken_file(tmp_path, case):
    path = edited(tmp_path, BROKEN_WAVES[case])
    with pytest.raises(BenchError):
        swing.read_waves(path)


def test_read_waves_fails_without_a_file(tmp_path):
    with pytest.raises(BenchError):
        swing.read_waves(tmp_path / swing.WAVES)


@pytest.mark.parametrize("vector", ["v(vb4)", "v(sr)", "v(xlat.ckln)", "v(xdff.mxn)", "v(dqn)", "v(xc2c.gn)", "v(y)",
                                    "v(vee)"])
def test_a_missing_vector_leaves_no_figure(post, vector):
    columns = waves(levels())
    del columns[vector]
    figures, code, out, err = post(columns)
    assert code != 0
    assert figures == {}
    assert vector in err


def test_a_broken_waveform_file_leaves_no_figure(post):
    columns = waves(levels())
    columns["v(xlat.x)"][20] = float("nan")
    figures, code, out, err = post(columns)
    assert code != 0
    assert figures == {}
    assert out == ""


# RUN SETTINGS

@pytest.mark.parametrize("corner, temp", [("ff", "27"), ("tt", "85"), ("tt", None), ("tt", "warm"), ("tt", "nan"),
                                          ("", "27")])
def test_no_v_dig_bound_leaves_no_figure(post, corner, temp):
    figures, code, out, err = post(waves(levels()), corner=corner, temp=temp)
    assert code != 0
    assert figures == {}
    assert out == ""
    assert err.startswith("swing: ")


def test_an_infinite_temperature_fails_with_a_message(post):
    figures, code, out, err = post(waves(levels()), temp="inf")
    assert code != 0
    assert figures == {}
    assert err.startswith("swing: ")


DECKS = {
    "no slot": DECK.read_text().replace(" slot=1.5n", ""),
    "no start": DECK.read_text().replace(" start=100n", ""),
    "no slots": DECK.read_text().replace(" slots=15", ""),
    "a slot shorter than the look-back": DECK.read_text().replace(" slot=1.5n", " slot=0.3n"),
    "a slot in picoseconds": DECK.read_text().replace(" slot=1.5n", " slot=1500p"),
}


@pytest.mark.parametrize("case", DECKS)
def test_a_deck_without_its_slots_leaves_no_figure(post, case):
    assert DECKS[case] != DECK.read_text()
    figures, code, out, err = post(waves(levels()), deck=DECKS[case])
    assert code != 0
    assert figures == {}
    assert out == ""


def test_a_missing_run_sp_leaves_no_figure(tmp_path):
    write_waves(tmp_path, waves(levels()))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    result = subprocess.run([sys.executable, "-m", "benches.swing"], cwd=ROOT, capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode != 0
    assert FIGURE.findall(result.stdout) == []


def test_a_missing_run_sp_fails_with_a_message(post):
    figures, code, out, err = post(waves(levels()), deck=False)
    assert code != 0
    assert figures == {}
    assert err.startswith("swing: ")


def test_a_run_shorter_than_the_slots_leaves_no_figure(post):
    columns = waves(levels()[:-1])
    figures, code, out, err = post(columns)
    assert code != 0
    assert figures == {}
    assert "outside the run" in err


# DECK ON STAND-IN CELLS

DFFR_INCLUDE = ".include ../cells/CMLDFFR_X1/CMLDFFR_X1.spice"
STANDIN = (CASES / "swing_standin.spice").read_text()


def run_bench(tmp_path, cells=STANDIN, **params):
    """Run the deck on the stand-in cells and the post script on its folder; params replace the stand-ins' values."""
    cells, rest = with_params(cells, params)
    assert not rest, f"the stand-in cells have no parameters {sorted(rest)}"

    # All four stand-ins share one file, so it replaces the latch's include and the other includes go empty.
    standins = {LATCH_INCLUDE: cells, STDCELL_INCLUDE: INVERTER_LOAD}
    standins.update({line: "* in the latch's stand-in file\n" for line in (DFFR_INCLUDE, C2C_INCLUDE, BIAS_INCLUDE)})
    run_deck(tmp_path, "swing", standins, required=[LATCH_INCLUDE, DFFR_INCLUDE, C2C_INCLUDE, BIAS_INCLUDE,
                                                    STDCELL_INCLUDE])
    shutil.copy(tmp_path / "deck.spice", tmp_path / "run.sp")

    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_SEED": "3"}
    result = subprocess.run([sys.executable, "-m", "benches.swing"], cwd=ROOT, capture_output=True, text=True,
                            env=environment, timeout=60)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return figures, result.returncode, result.stdout, result.stderr


def test_standin_cells_pass_well_above_v_dig(tmp_path):
    figures, code, out, err = run_bench(tmp_path)
    assert code == 0, err
    for cell in ("CMLLAT_X1", "CMLDFFR_X1", "CML2CMOS_X1"):
        assert figures[f"{cell}_pass"] == 1
    # the drivers' followers leave CK - CKN 4 mV short of the swing
    assert figures["CMLLAT_X1_margin_v"] == pytest.approx(SWING - VDIG, abs=0.01)
    assert figures["CMLDFFR_X1_margin_v"] == pytest.approx(SWING - VDIG, abs=0.01)
    assert figures["CML2CMOS_X1_margin_v"] == pytest.approx(RAIL_LIMIT, abs=1e-3)
    assert figures["CML2CMOS_X1_drive_min_v"] == pytest.approx(TAP * SWING, abs=1e-3)
    assert figures["CMLDFFR_X1_d4_mx_v"] == pytest.approx(0, abs=1e-3)
    assert figures["CMLDFFR_X1_d4_mq_v"] == pytest.approx(0, abs=1e-3)
    assert misses(out) == []


def test_standin_figures_follow_the_latch_swing_and_the_master_rest(tmp_path):
    figures, code, out, err = run_bench(tmp_path, lat_swing=0.16, dffr_rest=0.02)
    assert code == 0, err
    assert figures["CMLLAT_X1_pass"] == 0
    assert figures["CMLLAT_X1_margin_v"] == pytest.approx(0.16 - VDIG, abs=1e-3)
    assert figures["CMLDFFR_X1_pass"] == 1
    assert figures["CML2CMOS_X1_pass"] == 1
    assert figures["CMLDFFR_X1_d4_mx_v"] == pytest.approx(0.02, abs=1e-3)
    assert {line.split(", ")[2] for line in misses(out)} == {"X/XN", "Q/QN"}


@pytest.mark.parametrize("node", ["x", "ckln", "mxn", "sx", "o", "gn"])
def test_standin_with_a_node_renamed_leaves_no_figure(tmp_path, node):
    figures, code, out, _ = run_bench(tmp_path, cells=renamed(STANDIN, node))
    assert code != 0
    assert figures == {}
    assert out == ""


GARBLED = {
    "cut short": STANDIN[: len(STANDIN) // 2],
    "a broken expression": STANDIN.replace("BSX sx VEE V = v(VCC)", "BSX sx VEE V = v(VCC)) * (", 1),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_standin_leaves_no_figure(tmp_path, case):
    assert GARBLED[case] != STANDIN
    figures, code, out, _ = run_bench(tmp_path, cells=GARBLED[case])
    assert code != 0
    assert figures == {}
    assert out == ""
