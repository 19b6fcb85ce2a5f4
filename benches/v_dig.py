#!/usr/bin/env python3
import argparse
import ast
import math
import os
import sys
from pathlib import Path

from benches.limits import BOLTZMANN_OVER_Q, CARD, KELVIN, BenchError, card_assignments, read_card
from benches.swing import VDIG_BOUND
from benches.waves import interpolate, read_columns

SHARE = 0.997
SWEEP = "v_dig.dat"
MULTIPLIERS = "v_dig_corner.txt"
COLUMNS = ("vid", "i_left", "i_right", "i_tail")
MULTIPLIER_NAMES = ("vbic_re", "vbic_rbx", "vbic_is", "vbic_ibei")
HAND_PARAMETERS = ("re", "rbx", "rbi", "is", "nf", "ibei", "nei", "iben", "nen",
                   "xre", "xrb", "xis", "xii", "xin", "ea", "eaie", "eane", "tnf")
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


# STEERING

def outermost_crossing(vid, shares, share, side):
    """vid where the share last rises through share, scanning from the end of the sweep inwards."""
    if shares[0] < share:
        raise ValueError(f"the sweep never steers {share * 100:g} % of the current to the {side} side")
    for index in range(1, len(shares)):
        if shares[index] < share:
            low, high = shares[index], shares[index - 1]
            return vid[index] + (share - low) / (high - low) * (vid[index - 1] - vid[index])
    raise ValueError(f"the {side} side carries {share * 100:g} % of the current over the whole sweep")


def steering_points(vid, i_left, i_right, share=SHARE):
    """|vid| at which the left and then the right collector carries share of the two collector currents."""
    if not len(vid) == len(i_left) == len(i_right):
        raise ValueError("the sweep and its currents differ in length")
    if len(vid) < 2:
        raise ValueError("the sweep holds fewer than two points")
    if not 0.5 < share < 1:
        raise ValueError(f"a share of {share} does not steer the switch")
    vid, i_left, i_right = ([float(value) for value in column] for column in (vid, i_left, i_right))
    if not all(map(math.isfinite, vid + i_left + i_right)):
        raise ValueError("the sweep holds a value that is not finite")
    if any(second <= first for first, second in zip(vid, vid[1:])):
        raise ValueError("the sweep does not rise monotonically")
    totals = [left + right for left, right in zip(i_left, i_right)]
    if any(total <= 0 for total in totals):
        raise ValueError("the switch carries no current at a point of the sweep")

    left = [current / total for current, total in zip(i_left, totals)]
    right = [current / total for current, total in zip(i_right, totals)]
    left_point = outermost_crossing(vid[::-1], left[::-1], share, "left")
    right_point = outermost_crossing(vid, right, share, "right")
    return abs(left_point), abs(right_point)


def steering_voltage(vid, i_left, i_right, share=SHARE):
    return max(steering_points(vid, i_left, i_right, share))


# HAND ESTIMATE

def hand_voltage(i_tail, celsius, re, rb, beta, share=SHARE):
    """V_T ln(share / (1 - share)) + I_tail (RE + RB / beta), in volts."""
    thermal = BOLTZMANN_OVER_Q * (KELVIN + celsius)
    return thermal * math.log(share / (1 - share)) + i_tail * (re + rb / beta)


def evaluate(text, names):
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ValueError

    try:
        result = value(ast.parse(text.strip("'{}"), mode="eval"))
    except (SyntaxError, ValueError, ArithmeticError):
        raise BenchError(f"{text} does not evaluate") from None
    if not math.isfinite(result):
        raise BenchError(f"{text} is not finite")
    return result


def read_hand_card(path, multipliers, nx=1):
    """The npn13G2 card parameters of the hand estimate at an instance's Nx and the run's corner multipliers."""
    nominal = read_card(path)
    assignments = card_assignments(path)

    names = {"nx": float(nx), **multipliers}
    card = {"tnom": nominal["tnom"]}
    for key in HAND_PARAMETERS + ("xrbx", "xrbi"):
        values = assignments.get(key, [])
        if len(values) > 1:
            raise BenchError(f"{path}: the npn13G2 card sets {key} {len(values)} times")
        if values:
            card[key] = evaluate(values[0], names)
        elif key not in ("xrbx", "xrbi"):
            raise BenchError(f"{path}: the npn13G2 card has no {key}")
    return card


def card_values(card, i_collector, celsius):
    """RE, RBX + RBI and beta of the card at the ambient temperature and a collector current.

    RE and RB are scaled from TNOM to the ambient as ngspice's VBIC does, by (T/TNOM)**XRE and (T/TNOM)**XRB (XRBX
    and XRBI where the card gives them). Beta is IC over the base current at the VBE that carries IC, from the
    ideal transport current IS exp(VBE / (NF V_T)) and the base current IBEI exp(VBE / (NEI V_T))
    + IBEN exp(VBE / (NEN V_T)), each scaled to the ambient as VBIC scales it. High injection, the Early effect,
    avalanche and self-heating are left out.
    """
    if not i_collector > 0:
        raise BenchError(f"a collector current of {i_collector:g} A has no beta")
    device = KELVIN + celsius
    ratio = device / (KELVIN + card["tnom"])
    thermal = BOLTZMANN_OVER_Q * device

    def saturation(current, exponent, activation, emission):
        return current * (ratio ** exponent * math.exp(-activation * (1 - ratio) / thermal)) ** (1 / emission)

    emitter = card["re"] * ratio ** card["xre"]
    base = card["rbx"] * ratio ** card.get("xrbx", card["xrb"]) + card["rbi"] * ratio ** card.get("xrbi", card["xrb"])
    emission = card["nf"] * (1 + (device - KELVIN - card["tnom"]) * card["tnf"])
    vbe = emission * thermal * math.log(i_collector / saturation(card["is"], card["xis"], card["ea"], card["nf"]))
    ideal = saturation(card["ibei"], card["xii"], card["eaie"], card["nei"]) * math.expm1(vbe / (card["nei"] * thermal))
    leak = saturation(card["iben"], card["xin"], card["eane"], card["nen"]) * math.expm1(vbe / (card["nen"] * thermal))
    return emitter, base, i_collector / (ideal + leak)


# RUN FILES

def read_sweep(path):
    columns = read_columns(path, COLUMNS)
    return {name: columns[name] for name in COLUMNS}


def read_multipliers(path):
    if not path.is_file():
        raise BenchError(f"no corner multipliers {path}")
    multipliers = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        try:
            if len(tokens) != 2 or tokens[0] not in MULTIPLIER_NAMES or tokens[0] in multipliers:
                raise ValueError
            multipliers[tokens[0]] = float(tokens[1])
            if not math.isfinite(multipliers[tokens[0]]):
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}:{number} does not parse: {line}") from None
    missing = [name for name in MULTIPLIER_NAMES if name not in multipliers]
    if missing:
        raise BenchError(f"{path} gives no {', '.join(missing)}")
    return multipliers


def swing_bound(corner, temp):
    """The swing bench's V_dig for this corner and temperature."""
    bound = VDIG_BOUND.get((corner, round(float(temp))))
    if bound is None:
        raise BenchError(f"the swing bench has no V_dig bound for corner {corner!r} at {temp} C")
    return bound


def figures(run, model, temp):
    if temp is None:
        raise BenchError("no ambient temperature: SIGNOFF_TEMP is not set and --temp is not given")
    try:
        celsius = float(temp)
    except ValueError:
        raise BenchError(f"the temperature {temp!r} does not parse") from None

    sweep = read_sweep(run / SWEEP)
    card = read_hand_card(model, read_multipliers(run / MULTIPLIERS))
    try:
        left, right = steering_points(sweep["vid"], sweep["i_left"], sweep["i_right"])
    except ValueError as error:
        raise BenchError(f"{run / SWEEP}: {error}") from None

    # The tail current is read where the worse side reaches the share.
    point = left if left >= right else -right
    i_tail = interpolate(sweep["vid"], sweep["i_tail"], point)
    re, rb, beta = card_values(card, i_tail, celsius)
    sweep_v = max(left, right)
    hand_v = hand_voltage(i_tail, celsius, re, rb, beta)
    return {
        "vdig_v": sweep_v,
        "vdig_left_v": left,
        "vdig_right_v": right,
        "i_tail_ma": i_tail * 1e3,
        "vdig_hand_v": hand_v,
        "vdig_error_pct": 100 * (hand_v / sweep_v - 1),
        "card_re_ohm": re,
        "card_rb_ohm": rb,
        "card_beta": beta,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="V_dig of the current switch from its sweep and by hand")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of v_dig.dat")
    parser.add_argument("--model", default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CARD),
                        help="the kit's npn13G2 model file")
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"), help="ambient temperature in C")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner, for the swing bound")
    args = parser.parse_args(argv)

    try:
        found = figures(Path(args.run), args.model, args.temp)
        if args.corner is not None:
            found["vdig_bound_short_mv"] = 1e3 * (found["vdig_v"] - swing_bound(args.corner, args.temp))
    except (BenchError, OSError, ValueError, ArithmeticError) as error:
        print(f"v_dig: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
