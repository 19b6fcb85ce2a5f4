import os
import re
import sys
from pathlib import Path

import numpy as np

from char import sim
from char.deck import SLEW_LOWER, SLEW_UPPER, pwl, ramp_points

BLOCK = "demo_row"
FAR = "xu_sync1"
NEAR = "xu_sync2"
TAIL = "mtail"

# STIMULUS
# A 10 GHz clock and data at an unrelated period. R is released at 0.3 ns, and D changes at 0.63 ns and every
# 1.04 ns after it; the synchroniser is judged three clock periods after each change, and Y 0.8 ns after it.
PS = 1e-12
NS = 1e-9
CLOCK_PERIOD = 100 * PS
EDGE = 20 * PS
RELEASE = 0.3 * NS
DATA_CHANGES = [0.63 * NS, 1.67 * NS, 2.71 * NS]
STOP = 3.6 * NS
SETTLED_FROM = 0.5 * NS
SYNC_AFTER = 3 * CLOCK_PERIOD
Y_AFTER = 0.8 * NS


class BenchError(RuntimeError):
    pass


def block_body(text, name=BLOCK):
    """Ports and device lines of one subcircuit of an extracted netlist."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no .subckt {name} in the netlist")
    return match.group(1).split(), [line for line in match.group(2).splitlines() if line.strip()]


def tail_fingers(lines, instance, tail=TAIL):
    """Line numbers, tail-side and VEE-side nodes of each finger of one tail source.

    A finger is an sg13_lv_nmos whose gate is a piece of VBIAS and one of whose channel nodes is a piece of the
    instance's tail net; the extraction puts drain and source in either order.
    """
    fingers = []
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or words[5].lower() != "sg13_lv_nmos" or not words[2].lower().startswith("vbias"):
            continue
        drain, source = words[1], words[3]
        for inner, outer in ((drain, source), (source, drain)):
            if inner.lower().split("__")[0] == f"{instance}_{tail}":
                if not outer.upper().startswith("VEE"):
                    raise BenchError(f"{instance} {tail}: finger {words[0]} has {outer} where VEE was expected")
                fingers.append((number, words[2], outer))
    if not fingers:
        raise BenchError(f"no finger of {instance} {tail} on VBIAS in the netlist")
    return fingers


def with_sense(lines, fingers, label):
    """The lines with a 0 V source between each finger and its VEE piece; the sources' names."""
    lines = list(lines)
    names = []
    for index, (number, _, vee) in enumerate(fingers):
        node = f"sense_{label}_{index}"
        words = lines[number].split()
        position = 1 if words[1] == vee else 3
        words[position] = node
        lines[number] = " ".join(words)
        names.append(f"vsense_{label}_{index}")
        lines.append(f"{names[-1]} {node} {vee} 0")
    return lines, names


def steps(low, high, start, changes):
    """PWL points of a level that starts at start (0 or 1) and flips at each change, with EDGE ramps."""
    events = [(at, (start + number + 1) % 2) for number, at in enumerate(changes)]
    return ramp_points(events, low, high, EDGE * (SLEW_UPPER - SLEW_LOWER), start)


def stimulus(vdd):
    """Source lines of the inputs at L1 (VCC - 1.2 V and VCC - 0.85 V), complements moving together."""
    low, high = vdd - 1.2, vdd - 0.85
    clock = f"pulse({low} {high} {CLOCK_PERIOD / 2:.6e} {EDGE:.6e} {EDGE:.6e} {CLOCK_PERIOD / 2 - EDGE:.6e} {CLOCK_PERIOD:.6e})"
    clock_n = f"pulse({high} {low} {CLOCK_PERIOD / 2:.6e} {EDGE:.6e} {EDGE:.6e} {CLOCK_PERIOD / 2 - EDGE:.6e} {CLOCK_PERIOD:.6e})"
    return [
        f"VCK CK 0 {clock}",
        f"VCKN CKN 0 {clock_n}",
        f"VR R 0 {pwl(steps(low, high, 1, [RELEASE]))}",
        f"VRN RN 0 {pwl(steps(low, high, 0, [RELEASE]))}",
        f"VD D 0 {pwl(steps(low, high, 0, DATA_CHANGES))}",
        f"VDN DN 0 {pwl(steps(low, high, 1, DATA_CHANGES))}",
    ]


def deck(header, ports, lines, probes, vdd):
    """A top-level deck of the extracted block, its supplies, the inputs and the probes."""
    body = [
        f"{BLOCK} after extraction, 10 GHz clock and asynchronous data",
        f".include {header}",
        f"* ports: {' '.join(ports)}",
        *lines,
        "VVCC VCC 0 {vdd}",
        "VVEE VEE 0 0",
        "VVDD VDD 0 {vdd_cmos}",
        *stimulus(vdd),
        ".option method=gear reltol=1e-4 chgtol=1e-16",
        ".control",
        f"tran 5p {STOP:.6e} 0 10p",
        f"wrdata waves.dat {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def read_waves(path, names):
    """Time and each named column of an ngspice wrdata file."""
    try:
        waves = sim.read_wrdata(path, names)
    except sim.SimError as error:
        raise BenchError(str(error)) from None
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise BenchError(f"{path} holds a value that is not a number")
    return waves.pop("time"), waves


def window(time, wave, start):
    kept = wave[time >= start]
    if kept.size < 2:
        raise BenchError(f"no points from {start / NS:.2f} ns")
    return kept


def at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise BenchError(f"{when / NS:.2f} ns lies outside the run")
    return float(np.interp(when, time, wave))


def figures(time, waves, probes, vdd_cmos):
    """The printed figures; probes names the VEE pieces, VBIAS pieces and sense sources of the tails."""
    found = {}

    # FAR TAIL
    # VEE is 0 V at the block's pins, so a VEE piece's voltage is its drop
    found["vee_drop_v"] = max(float(np.max(window(time, waves[name], SETTLED_FROM))) for name in probes["vee"])
    found["vee_near_v"] = max(float(np.max(window(time, waves[name], SETTLED_FROM))) for name in probes["vee_near"])
    found["vbias_excursion_v"] = max(float(np.ptp(window(time, waves[name], SETTLED_FROM)))
                                     for name in probes["vbias"])
    for side in ("far", "near"):
        current = sum(waves[name] for name in probes[side])
        found[f"tail_{side}_ma"] = 1000 * float(np.mean(window(time, current, SETTLED_FROM)))
    if found["tail_near_ma"] <= 0:
        raise BenchError("the near tail carries no current")
    found["tail_ratio"] = found["tail_far_ma"] / found["tail_near_ma"]

    # SYNCHRONISER AND CONVERTER
    # The latency is from a change of D until Q - QN of u_sync2 last crosses 0.1 V on the new side.
    difference = waves["v(sync2_q)"] - waves["v(sync2_qn)"]
    level = 0
    sync_ok = 1
    y_ok = 1
    latencies = []
    for number, change in enumerate(DATA_CHANGES):
        level = 1 - level
        settled = at(time, difference, change + SYNC_AFTER)
        sync_ok *= int(settled > 0.1 if level else settled < -0.1)
        share = at(time, waves["v(y)"], change + Y_AFTER) / vdd_cmos
        y_ok *= int(share > 0.9 if level else share < 0.1)
        end = DATA_CHANGES[number + 1] if number + 1 < len(DATA_CHANGES) else time[-1]
        span = (time >= change) & (time <= end)
        wrong = (difference[span] < 0.1) if level else (difference[span] > -0.1)
        if wrong[-1]:
            raise BenchError(f"u_sync2 does not take D = {level} before {end / NS:.2f} ns")
        latencies.append(float(time[span][np.nonzero(wrong)[0][-1] + 1] - change) if wrong.any() else 0.0)
    found["sync_ok"] = sync_ok
    found["sync_latency_ps"] = max(latencies) / PS
    found["y_ok"] = y_ok
    return found


def run(folder, netlist, header, vdd, vdd_cmos):
    ports, lines = block_body(Path(netlist).read_text())
    far = tail_fingers(lines, FAR)
    near = tail_fingers(lines, NEAR)
    lines, far_names = with_sense(lines, far, "far")
    lines, near_names = with_sense(lines, near, "near")
    probes = {"vee": [f"v({node})" for node in sorted({vee for _, _, vee in far})],
              "vee_near": [f"v({node})" for node in sorted({vee for _, _, vee in near})],
              "vbias": [f"v({node})" for node in sorted({gate for _, gate, _ in far})],
              "far": [f"i({name})" for name in far_names],
              "near": [f"i({name})" for name in near_names],
              "outputs": ["v(sync2_q)", "v(sync2_qn)", "v(y)"]}
    names = [name for group in probes.values() for name in group]

    # a folder of its own, apart from signoff's files
    folder = Path(folder) / "ngspice"
    sim.spiceinit(folder)
    error = sim.attempt(deck(header, ports, lines, names, vdd), folder, "ngspice.log")
    if error:
        raise BenchError(f"ngspice: {error}")

    time, waves = read_waves(folder / "waves.dat", [name.lower() for name in names])
    probes = {group: [name.lower() for name in members] for group, members in probes.items()}
    return figures(time, waves, probes, vdd_cmos)


def main():
    try:
        found = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"],
                    float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_CMOS"]))
    except (BenchError, KeyError, ValueError) as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
