import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from char.sim import EXTRACTED, ROOT, SimError, netlists

CONFIG = ROOT / "signoff" / "plesiosync.toml"
LEVEL = re.compile(r"^\s*vdd\s*([-+])\s*([\d.]+)\s*$")

# LIBRARY THRESHOLDS
# Share of each pin's swing; the driver is a straight ramp through them.
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-16"


def level(text, vdd):
    """A level of the signoff configuration, a number or 'vdd - x', in volts."""
    if isinstance(text, (int, float)):
        return float(text)
    match = LEVEL.match(text)
    if not match:
        raise SimError(f"level {text!r} is neither a number nor vdd +- x")
    offset = float(match.group(2))
    return vdd - offset if match.group(1) == "-" else vdd + offset


@dataclass
class CellSetup:
    name: str
    ports: list
    levels: dict
    fixture: str
    pairs: dict = field(default_factory=dict)
    rails: dict = field(default_factory=lambda: {"VCC": "vdd"})

    def swing(self, pin, vdd):
        low, high = self.levels[pin]
        return level(low, vdd), level(high, vdd)


def supply(rail):
    """The names of the source of a supply rail and of the 0 V source that feeds one instance from it."""
    return ("VVCC", "VSUP") if rail == "VCC" else (f"V{rail}", f"VSUP{rail}")


def rail_volts(setup, corner):
    """Voltage of each supply rail of a cell at a corner, from the corner's vdd and parameters."""
    volts = {}
    for rail, expression in setup.rails.items():
        if expression == "vdd":
            volts[rail] = corner.vdd
        elif expression in corner.params:
            volts[rail] = float(corner.params[expression])
        else:
            raise SimError(f"{setup.name}: rail {rail} on {expression!r}, which corner {corner.name} does not set")
    return volts


def cell_setup(name, config=CONFIG, folder=None, netlist=None):
    """Ports, pin levels, fixture and complementary pairs of one cell, as signoff is told them.

    The ports come from netlist, or else from the cell's netlist in folder.
    """
    table = tomllib.loads(Path(config).read_text())
    library = table.get("library", {})
    entry = next((row for row in table.get("cell", []) if row.get("name") == name), None)
    if entry is None:
        raise SimError(f"{name} has no [[cell]] entry in {config}")
    levels = entry.get("levels", library.get("levels"))
    legal = entry.get("legal", library.get("legal", ""))
    if not levels or not legal:
        raise SimError(f"{name} has no levels or legal pairs")
    fixture = entry.get("fixture", library.get("fixture", ""))
    pairs = {}
    for true, complement in re.findall(r"\(?\s*(\w+)\s*\^\s*(\w+)\s*\)?", legal):
        pairs[true] = complement
    netlist = Path(netlist or Path(folder or EXTRACTED) / f"{name}.spice")
    if not netlist.is_file():
        raise SimError(f"no extracted netlist {netlist}")
    head = re.search(rf"^\.subckt\s+{name}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if not head:
        raise SimError(f"{netlist} has no .subckt {name}")
    ports = head.group(1).split()
    bias = {**library.get("bias", {}), **entry.get("bias", {})}
    rails = {"VCC": "vdd", **{pin: value for pin, value in bias.items() if value != "open" and pin in ports}}
    return CellSetup(name, ports, levels, fixture, pairs, rails)


def ramp_points(events, low, high, slew, start_value):
    """PWL points of a pin driven by straight ramps; events are (time at 50 %, value 0 or 1).

    Ramps that overlap add up, so a pulse narrower than its ramps stays short of the far level, as from a slewed
    driver.
    """
    full = slew / (SLEW_UPPER - SLEW_LOWER)
    ramps = []
    value = start_value
    for time, new in sorted(events):
        if new == value:
            continue
        begin = time - full * INPUT_THRESHOLD
        if begin < 0:
            raise SimError(f"an edge at {time * 1e12:.1f} ps starts before the run")
        ramps.append((begin, 1 if new > value else -1))
        value = new

    def share(at):
        level = start_value + sum(sense * min(max((at - begin) / full, 0.0), 1.0) for begin, sense in ramps)
        return min(max(level, 0.0), 1.0)

    corners = sorted({0.0} | {begin for begin, _ in ramps} | {begin + full for begin, _ in ramps})
    return [(at, low + share(at) * (high - low)) for at in corners]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points) + ")"


def transient(setup, corner, instances, stop, probes, step=10e-12, fixture_cells=("BIASREF_X1",), folder=EXTRACTED,
              klu=True, includes=None):
    """A transient deck of several copies of one cell on shared supplies and bias.

    Each instance maps drives (true input to start value and events), slews and loads; its nodes carry the suffix
    _N, and its VCC comes through VSUP_N (another rail R through VSUPR_N), which reads its supply current. The
    netlists of the cell and the fixture come from folder, or from the files in includes.
    """
    vdd = corner.vdd
    options = OPTIONS if klu else OPTIONS.replace(".option klu ", ".option ", 1)
    if includes is None:
        cells = netlists([setup.name, *fixture_cells], folder)
    else:
        cells = "\n".join(f".include {path}" for path in includes)
    lines = [f"{setup.name} characterisation", corner.header(), options, cells]
    lines += [f"{supply(rail)[0]} {rail} 0 {{{expression}}}" for rail, expression in setup.rails.items()]
    lines.append("VVEE VEE 0 0")
    if setup.fixture:
        # The fixture's supply is a copy of VCC, so that VSUP_N reads the cell alone. The operating point of
        # BIASREF_X1 also converges more reliably here than with the fixture on VCC itself.
        lines += ["EFIXVCC FIXVCC VEE VCC VEE 1", re.sub(r"\bVCC\b", "FIXVCC", setup.fixture)]
    for number, instance in enumerate(instances):
        driven = set()
        for pin, (start, events) in instance["drives"].items():
            low, high = setup.swing(pin, vdd)
            slew = instance["slews"][pin]
            lines.append(f"VIN_{pin}_{number} {pin}_{number} 0 {pwl(ramp_points(events, low, high, slew, start))}")
            driven.add(pin)
            complement = setup.pairs.get(pin)
            if complement:
                inverse = [(time, 1 - new) for time, new in events]
                points = ramp_points(inverse, low, high, slew, 1 - start)
                lines.append(f"VIN_{complement}_{number} {complement}_{number} 0 {pwl(points)}")
                driven.add(complement)
        loads = instance.get("loads", {})
        for pin, farads in loads.items():
            if farads > 0:
                lines.append(f"CLOAD_{pin}_{number} {pin}_{number} 0 {farads:.6e}")
        missing = sorted(pin for pin in setup.ports
                         if pin in setup.levels and pin not in driven and pin not in loads)
        if missing:
            raise SimError(f"{setup.name}: pins {missing} are not driven")
        for rail in setup.rails:
            lines.append(f"{supply(rail)[1]}_{number} {rail} {rail}_{number} 0")
        nodes = [f"{pin}_{number}" if pin in setup.levels or pin in setup.rails else pin for pin in setup.ports]
        lines.append(f"XDUT_{number} {' '.join(nodes)} {setup.name}")
    lines += [".control", f"tran {step:.3e} {stop:.6e}", f"wrdata waves.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"
