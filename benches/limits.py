#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NPN = "npn13g2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rsil")
TERMINALS = {NPN: 4, MOS[0]: 4, MOS[1]: 4, RESISTORS[0]: 3, RESISTORS[1]: 3}
GROUND = ("0", "gnd")
CONDUCTING_A = 10e-6

CARD = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
CARD_SUBCKT = "npn13g2"
CARD_PARAMETERS = ("level", "tnom", "avc1", "avc2", "pc", "mc", "tavc", "eaic")
CARD_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")
KELVIN = 273.15
BOLTZMANN_OVER_Q = 1.380662e-23 / 1.602189e-19  # the constants of ngspice's VBIC code

BASE_KINDS = ("pin", "follower", "resistor", "vbias", "current", "diode")
DRIVEN = ("pin", "follower", "resistor", "vbias")
CURRENT_FED = ("current", "diode")
WINDOW_KINDS = ("settled", "crossing")

FIGURES = {
    "vce_settled_max_v": "V",
    "vce_current_fed_max_v": "V",
    "vcb_max_v": "V",
    "reverse_ib_ratio_max": "",
    "reverse_ib_terminal_ratio_max": "",
    "reverse_ib_held_ratio_max": "",
    "vbe_reverse_max_v": "V",
    "ic_per_emitter_max_ma": "mA",
    "mos_max_v": "V",
}
POINT_ORDER = ("corner", "process", "temp", "vdd", "vdd_cmos", "res", "cap", "hbt", "seed")


class BenchError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)


@dataclass
class Worst:
    value: float = -math.inf
    row: int = -1
    what: str = ""
    note: str = ""

    def offer(self, value, row, what, note=""):
        if value > self.value:
            self.value, self.row, self.what, self.note = value, row, what, note


# NETLISTS

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line):
    tokens = line.split()
    params = {}
    while tokens and "=" in tokens[-1]:
        key, _, value = tokens.pop().partition("=")
        params[key.lower()] = value
    if len(tokens) < 3:
        raise BenchError(f"instance line does not parse: {line}")
    return tokens[0], tokens[-1].lower(), [net.lower() for net in tokens[1:-1]], params


def read_cells(paths):
    cells = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise BenchError(f"no schematic {path}")
        cell = None
        for line in logical_lines(path.read_text()):
            word = line.split()[0].lower()
            if word == ".subckt":
                tokens = line.split()
                cell = Cell(tokens[1], [port.lower() for port in tokens[2:] if "=" not in port])
            elif word == ".ends":
                if cell is None:
                    raise BenchError(f"{path}: .ends without .subckt")
                cells[cell.name.lower()] = cell
                cell = None
            elif cell is not None and word.startswith("x"):
                name, model, nets, params = split_instance(line)
                if model not in TERMINALS:
                    raise BenchError(f"{cell.name} {name}: {model} is not a device this bench judges")
                if len(nets) != TERMINALS[model]:
                    raise BenchError(f"{cell.name} {name}: {len(nets)} terminals, {TERMINALS[model]} expected")
                cell.devices.append(Device(name, model, nets, params))
            elif cell is not None and not word.startswith("."):
                raise BenchError(f"{cell.name} holds a device this bench does not judge: {line}")
        if cell is not None:
            raise BenchError(f"{path}: {cell.name} has no .ends")
    return cells


def read_instances(deck, cells):
    path = Path(deck)
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    body = path.read_text().split("\n", 1)[-1]
    instances = []
    in_control = False
    for line in logical_lines(body):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif not in_control and word.startswith("x"):
            name, model, nets, _ = split_instance(line)
            cell = cells.get(model)
            if cell is None:
                continue
            if len(nets) != len(cell.ports):
                raise BenchError(f"{name} connects {len(nets)} nets to the {len(cell.ports)} pins of {cell.name}")
            instances.append((name.lower(), cell, dict(zip(cell.ports, nets))))
    return instances


# MODEL CARD

def card_assignments(path):
    """Every assignment of the one .model line in subckt npn13G2, as lists of raw values by lower-case key."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no model file {path}")
    models = []
    inside = False
    for line in logical_lines(path.read_text(encoding="latin-1")):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == CARD_SUBCKT
        elif word == ".ends":
            inside = False
        elif inside and word == ".model":
            models.append(line)
    if len(models) != 1:
        raise BenchError(f"{path}: subckt npn13G2 holds {len(models)} .model lines, one expected")

    assignments = {}
    for key, value in CARD_ASSIGNMENT.findall(models[0]):
        assignments.setdefault(key.lower(), []).append(value)
    return assignments


def read_card(path):
    assignments = card_assignments(path)
    card = {}
    for key in CARD_PARAMETERS:
        values = assignments.get(key, [])
        if not values:
            raise BenchError(f"{path}: the npn13G2 card has no {key}")
        if len(values) > 1:
            raise BenchError(f"{path}: the npn13G2 card sets {key} {len(values)} times")
        try:
            card[key] = float(values[0])
        except ValueError:
            raise BenchError(f"{path}: {key} = {values[0]} of the npn13G2 card is no number") from None
        if not math.isfinite(card[key]):
            raise BenchError(f"{path}: {key} = {values[0]} of the npn13G2 card is not finite")
    if card["level"] != 9:
        raise BenchError(f"{path}: the npn13G2 card is level {card['level']:g}, not VBIC (level 9)")
    return card


def junction_potential(potential, activation, kelvin_from, kelvin_to):
    # VBIC's mapping of a built-in potential, as in ngspice's vbictemp.c
    ratio = kelvin_to / kelvin_from
    thermal_from = BOLTZMANN_OVER_Q * kelvin_from
    thermal_to = BOLTZMANN_OVER_Q * kelvin_to
    intrinsic = 2 * thermal_from * math.log(2 * math.sinh(potential / (2 * thermal_from)))
    shifted = intrinsic * ratio - 3 * thermal_to * math.log(ratio) - activation * (ratio - 1)
    return shifted + 2 * thermal_to * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-shifted / thermal_to))))


class Avalanche:
    """Weak-avalanche factor of the npn13G2 card at a junction voltage and temperature."""

    def __init__(self, card, ambient_c):
        self.card = card
        self.ambient = KELVIN + ambient_c
        nominal = KELVIN + card["tnom"]
        self.pc = junction_potential(card["pc"], card["eaic"], nominal, self.ambient)
        self.avc2 = card["avc2"] * (1 + card["tavc"] * (self.ambient - nominal))

    def factor(self, vbc, rise=0.0):
        # ngspice maps the card to the ambient first and then to the self-heated junction, so both steps are kept.
        card = self.card
        pc = junction_potential(self.pc, card["eaic"], self.ambient, self.ambient + rise)
        avc2 = self.avc2 * (1 + card["tavc"] * rise)
        depth = pc - vbc
        smooth = 0.5 * (math.sqrt(depth * depth + 0.01) + depth)
        return card["avc1"] * smooth * math.exp(-avc2 * smooth ** (card["mc"] - 1))


# RUN FILES

def read_windows(path):
    if not path.is_file():
        raise BenchError(f"no held windows {path}")
    windows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            if tokens[0] not in WINDOW_KINDS or len(tokens) != 4:
                raise ValueError
            start, stop = float(tokens[1]), float(tokens[2])
        except ValueError:
            raise BenchError(f"{path}:{number} does not parse: {line}") from None
        if not start < stop:
            raise BenchError(f"{path}:{number}: window {tokens[3]} ends before it starts")
        windows.append((tokens[0], start, stop, tokens[3]))
    if not any(kind == "settled" for kind, *_ in windows):
        raise BenchError(f"{path} holds no settled window")
    return windows


class Waveforms:
    def __init__(self, path):
        if not path.is_file():
            raise BenchError(f"no waveforms {path}")
        with path.open() as lines:
            names = lines.readline().split()
            if not names or names[0] != "time":
                raise BenchError(f"{path}: the first line is no wrdata header starting with time")
            rows = []
            for number, line in enumerate(lines, 2):
                fields = line.split()
                try:
                    if len(fields) != len(names):
                        raise ValueError
                    values = [float(value) for value in fields]
                    if not all(map(math.isfinite, values)):
                        raise ValueError
                except ValueError:
                    raise BenchError(f"{path}:{number} does not parse") from None
                rows.append(values)
        if not rows:
            raise BenchError(f"{path} holds no time point")

        self.path = path
        self.columns = list(zip(*rows))
        self.time = self.columns[0]
        self.zero = (0.0,) * len(self.time)
        self.index = {}
        for position, name in enumerate(names[1:], 1):
            self.index.setdefault(name.lower(), []).append(position)

    def __call__(self, name):
        if name in GROUND:
            return self.zero
        positions = self.index.get(name.lower(), [])
        if not positions:
            raise BenchError(f"{self.path} has no column {name}")
        # ngspice writes [ib] of every npn13G2 three times under alli. Copies count as one column only when they agree.
        if any(self.columns[position] != self.columns[positions[0]] for position in positions[1:]):
            raise BenchError(f"{self.path} has the column {name} more than once, with different values")
        return self.columns[positions[0]]


# ROLES

def resolve_roles(instance, cell, pins, roles, drivers, waves, settled):
    table = {name.lower(): row for name, row in roles.get(cell.name.lower(), {}).items()}
    devices = {device.name.lower(): device for device in cell.devices}
    for name in table:
        if devices.get(name) is None or devices[name].model != NPN:
            raise BenchError(f"the role table lists {cell.name} {name.upper()}, which is no npn13G2 of its schematic")

    resolved = {}
    for device in cell.devices:
        if device.model != NPN:
            continue
        role = table.get(device.name.lower())
        if role is None:
            raise BenchError(f"{cell.name} {device.name} has no role")
        if not isinstance(role, dict):
            raise BenchError(f"the role of {cell.name} {device.name} is no table")
        base = role.get("base")
        if base not in BASE_KINDS:
            raise BenchError(f"{cell.name} {device.name}: base {base!r} is none of {', '.join(BASE_KINDS)}")
        collector, base_net = device.nets[:2]
        driver_name = str(role.get("driver", ""))
        driver = devices.get(driver_name.lower())
        probes = []

        if base == "pin":
            if base_net not in pins:
                raise BenchError(f"{cell.name} {device.name}: its base net {base_net} is no pin")
            if pins[base_net] not in drivers:
                raise BenchError(f"no bench driver on net {pins[base_net]} (pin {base_net} of {instance})")
            probes = [drivers[pins[base_net]]]
        elif base == "follower":
            if driver is None or driver.model != NPN or driver.nets[2] != base_net:
                raise BenchError(f"{cell.name} {device.name}: {driver_name!r} is no follower with its emitter on "
                                 f"{base_net}")
            probes = [f"@q.{instance}.{driver.name.lower()}.qnpn13g2[ie]"]
        elif base == "resistor":
            if driver is None or driver.model not in RESISTORS or base_net not in driver.nets[:2]:
                raise BenchError(f"{cell.name} {device.name}: {driver_name!r} is no resistor on {base_net}")
            probes = [f"@q.{instance}.{fed.name.lower()}.qnpn13g2[ic]"
                      for fed in cell.devices if fed.model == NPN and fed.nets[0] == base_net]
            if not probes and "bias" not in role and "bias_ua" not in role:
                raise BenchError(f"{cell.name} {device.name}: {driver_name} feeds no collector")
        elif base == "diode" and collector != base_net:
            raise BenchError(f"{cell.name} {device.name} is listed as a diode, but its base is not its collector")
        if "bias" in role and "bias_ua" in role:
            raise BenchError(f"{cell.name} {device.name}: give a bias column or a least bias current, not both")
        if "bias" in role:
            probes = [str(role["bias"]).replace("{instance}", instance)]
        elif base == "vbias" and "bias_ua" not in role:
            raise BenchError(f"{cell.name} {device.name}: a base on VBIAS needs the column of its bias current")

        bias = None
        if "bias_ua" in role:
            # a driver whose current no column carries, such as a resistor divider, is given its least current
            least = role["bias_ua"]
            if isinstance(least, bool) or not isinstance(least, (int, float)) or not 0 < least < math.inf:
                raise BenchError(f"{cell.name} {device.name}: bias_ua = {least!r} is no positive current")
            bias = least * 1e-6
        elif base in DRIVEN:
            columns = [waves(probe) for probe in probes]
            conducting = [total for total in (sum(abs(column[row]) for column in columns) for row in settled)
                          if total > CONDUCTING_A]
            if not conducting:
                raise BenchError(f"{cell.name} {device.name}: its driver conducts in no settled window")
            bias = min(conducting)
        resolved[device.name] = (base, bias)
    return resolved


# JUDGING

def node(instance, pins, net):
    return pins.get(net, f"{instance}.{net}")


def judge_npn(device, where, role, instance, pins, waves, held, worst, avalanche):
    base_kind, bias = role
    collector, base, emitter = (waves(node(instance, pins, net)) for net in device.nets[:3])
    path = f"@q.{instance}.{device.name.lower()}.qnpn13g2"
    ic, ib = waves(f"{path}[ic]"), waves(f"{path}[ib]")
    rise = waves(f"{instance}.{device.name.lower()}.t")
    emitters = float(device.params.get("nx", 1))

    for row in held["settled"]:
        if ic[row] > CONDUCTING_A:
            worst["vce_settled_max_v"].offer(collector[row] - emitter[row], row, f"VCE of {where}",
                                             f"IC {ic[row] * 1e3:.3f} mA")

    # The avalanche current is the card's weak-avalanche term of the terminal VBC and collector current. The terminal
    # base current also carries the junction charge currents, so it is only reported.
    if base_kind in DRIVEN:
        driver = f"over {bias * 1e3:.4f} mA of its {base_kind} driver"
        entry = worst["reverse_ib_ratio_max"]
        for row in range(len(waves.time)):
            vbc = base[row] - collector[row]
            current = max(0.0, ic[row]) * avalanche.factor(vbc, rise[row])
            if current / bias > entry.value:
                entry.offer(current / bias, row, f"avalanche current of {where}",
                            f"{current * 1e6:.4g} uA at VCB {-vbc:.3f} V, IC {ic[row] * 1e3:.3f} mA and "
                            f"{rise[row]:.1f} K of self-heating, {driver}")
        for row in range(len(waves.time)):
            worst["reverse_ib_terminal_ratio_max"].offer(max(0.0, -ib[row]) / bias, row, f"-IB of {where}", driver)
        for row in held["settled"] + held["crossing"]:
            worst["reverse_ib_held_ratio_max"].offer(max(0.0, -ib[row]) / bias, row, f"-IB of {where}", driver)

    for row in range(len(waves.time)):
        if base_kind in CURRENT_FED:
            worst["vce_current_fed_max_v"].offer(collector[row] - emitter[row], row, f"VCE of {where}",
                                                 f"base {base_kind}")
        worst["vcb_max_v"].offer(collector[row] - base[row], row, f"VCB of {where}")
        worst["vbe_reverse_max_v"].offer(emitter[row] - base[row], row, f"VEB of {where}")
        worst["ic_per_emitter_max_ma"].offer(abs(ic[row]) * 1e3 / emitters, row, f"IC/Nx of {where}",
                                             f"Nx {emitters:g}")


def judge_mos(device, where, instance, pins, waves, worst):
    drain, gate, source, body = (waves(node(instance, pins, net)) for net in device.nets)
    for row in range(len(waves.time)):
        pairs = {
            "VGS": gate[row] - source[row],
            "VGD": gate[row] - drain[row],
            "VDS": drain[row] - source[row],
            "VGB": gate[row] - body[row],
        }
        pair = max(pairs, key=lambda name: abs(pairs[name]))
        worst["mos_max_v"].offer(abs(pairs[pair]), row, f"|{pair}| of {where}")


def judge(args):
    if args.schematic:
        schematics = args.schematic
    else:
        library = tomllib.loads(Path(args.config).read_text()).get("library", {})
        if not library.get("schematic") or not library.get("cells"):
            raise BenchError(f"{args.config} names no library cells or schematics")
        schematics = [library["schematic"].replace("{cell}", name) for name in library["cells"]]
    cells = read_cells(schematics)

    if not Path(args.roles).is_file():
        raise BenchError(f"no role table {args.roles}")
    table = tomllib.loads(Path(args.roles).read_text())
    roles = {name.lower(): rows for name, rows in table.get("cells", {}).items()}
    drivers = {net.lower(): probe for net, probe in table.get("bench", {}).get("drivers", {}).items()}

    instances = read_instances(args.deck, cells)
    placed = {cell.name.lower() for _, cell, _ in instances}
    for name, cell in cells.items():
        if name not in placed:
            raise BenchError(f"{cell.name} has no instance in {args.deck}")

    if args.temp is None:
        raise BenchError("no ambient temperature: SIGNOFF_TEMP is not set and --temp is not given")
    try:
        ambient = float(args.temp)
    except ValueError:
        raise BenchError(f"the temperature {args.temp!r} does not parse") from None
    avalanche = Avalanche(read_card(args.model), ambient)

    run = Path(args.run)
    windows = read_windows(run / "limits_windows.txt")
    waves = Waveforms(run / "limits.dat")
    held = {kind: [] for kind in WINDOW_KINDS}
    label = {}
    for kind, start, stop, name in windows:
        inside = [row for row, moment in enumerate(waves.time) if start <= moment <= stop]
        if not inside:
            raise BenchError(f"{kind} window {name} ({start:g} to {stop:g} s) holds no time point")
        held[kind] += inside
        label.update((row, f"{kind}, {name}") for row in inside)

    worst = {name: Worst() for name in FIGURES}
    for instance, cell, pins in instances:
        resolved = resolve_roles(instance, cell, pins, roles, drivers, waves, held["settled"])
        for device in cell.devices:
            where = f"{cell.name} {device.name} ({instance})"
            if device.model == NPN:
                judge_npn(device, where, resolved[device.name], instance, pins, waves, held, worst, avalanche)
            elif device.model in MOS:
                judge_mos(device, where, instance, pins, waves, worst)

    # A figure with no device behind it fails the run rather than print minus infinity.
    for name, entry in worst.items():
        if entry.row < 0:
            raise BenchError(f"no device of {', '.join(sorted(placed))} is judged by {name}")
    return worst, label, waves.time


# REPORT

def point():
    values = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items()
              if key.startswith("SIGNOFF_") and key not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    keys = [key for key in POINT_ORDER if key in values] + sorted(set(values) - set(POINT_ORDER))
    words = [f"{key} {values[key]}" for key in keys if values[key]]
    return ", ".join(words) if words else "outside signoff"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device limits of every cell instance of the limits bench")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of limits.dat")
    parser.add_argument("--deck", default="benches/limits.spice")
    parser.add_argument("--roles", default="benches/device_roles.toml")
    parser.add_argument("--config", default="signoff/plesiosync.toml", help="source of the library cells")
    parser.add_argument("--schematic", action="append", help="a cell schematic, in place of the library's")
    parser.add_argument("--model", default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CARD),
                        help="the kit's npn13G2 model file")
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"), help="ambient temperature in C")
    args = parser.parse_args(argv)

    try:
        worst, label, time = judge(args)
    except (BenchError, OSError, ValueError, ArithmeticError) as error:
        print(f"limits: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {worst[name].value:.6g}")
    run_point = point()
    for name, unit in FIGURES.items():
        entry = worst[name]
        window = f" ({label[entry.row]})" if entry.row in label else ""
        note = f", {entry.note}" if entry.note else ""
        print(f"worst {name}: {entry.value:.4g}{' ' + unit if unit else ''}, {entry.what}"
              f" at {time[entry.row] * 1e9:.3f} ns{window}{note}; {run_point}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
