#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.limits import BenchError
from benches.waves import interpolate, read_columns

WAVES = "edge_dip.dat"
WINDOW_S = 20e-12  # after each crossing of CK - CKN at the cell's pins
SETTLE_S = 1e-9  # from the start of the run or a change of D to the first judged crossing
BEFORE_S = 20e-12  # settled swing read this long before a judged crossing, and windows end this long before D crosses
LEAST_EDGES = 2  # of each direction in each D state
CELLS = {"latch": ("lat", "x", "X - XN"), "dffr": ("dffr", "sx", "SX - SXN")}


@dataclass
class Dip:
    value: float = math.inf
    time: float = 0.0
    crossing: float = 0.0
    rising: bool = False
    d_high: bool = False

    def offer(self, value, time, crossing, rising, d_high):
        if value < self.value:
            self.value, self.time, self.crossing, self.rising, self.d_high = value, time, crossing, rising, d_high


# WAVEFORMS

def read_waves(path):
    waves = read_columns(path)
    if "time" not in waves:
        raise BenchError(f"{path}: the first column is not time")
    return waves


def column(waves, name):
    if name not in waves:
        raise BenchError(f"the waveforms have no column {name}")
    return waves[name]


def crossings(time, values):
    """Times at which values pass through zero, each with True where it rises."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), after > before))
    return found



def least_magnitude(time, values, start, stop):
    """Least |value| from start to stop, the ends interpolated, and the time at which it falls."""
    candidates = [(abs(interpolate(time, values, start)), start), (abs(interpolate(time, values, stop)), stop)]
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)
    candidates += [(abs(values[index]), time[index]) for index in range(first, last)]
    return min(candidates)


# EDGES

def judge(waves, prefix, inner):
    time = column(waves, "time")
    clock = column(waves, f"{prefix}_ck")
    data = column(waves, f"{prefix}_d")
    output = column(waves, f"{prefix}_q")
    collector = column(waves, f"{prefix}_{inner}")

    edges = crossings(time, clock)
    changes = [moment for moment, _ in crossings(time, data)]
    bounds = [time[0]] + changes + [time[-1]]

    dip, inner_dip, phase = Dip(), Dip(), Dip()
    settled, inner_settled = math.inf, math.inf
    counts = {(rising, d_high): 0 for rising in (True, False) for d_high in (True, False)}
    for number, (crossing, rising) in enumerate(edges):
        position = bisect.bisect_right(bounds, crossing)
        held_from, held_to = bounds[position - 1], bounds[min(position, len(bounds) - 1)]
        if crossing - held_from < SETTLE_S or crossing + WINDOW_S > held_to - BEFORE_S:
            continue
        d_high = interpolate(time, data, crossing) > 0
        before = interpolate(time, output, crossing - BEFORE_S)
        if (before > 0) != d_high:
            raise BenchError(f"{prefix}_q is {before:.4f} V {BEFORE_S * 1e12:.0f} ps before the crossing at "
                             f"{crossing * 1e9:.4f} ns with D {'high' if d_high else 'low'}, so the cell does not hold D")
        settled = min(settled, abs(before))
        inner_settled = min(inner_settled, abs(interpolate(time, collector, crossing - BEFORE_S)))

        value, moment = least_magnitude(time, output, crossing, crossing + WINDOW_S)
        dip.offer(value, moment, crossing, rising, d_high)
        value, moment = least_magnitude(time, collector, crossing, crossing + WINDOW_S)
        inner_dip.offer(value, moment, crossing, rising, d_high)

        # Windows and phases end before D starts to move, so a change of D is never read as a dip.
        phase_end = held_to - BEFORE_S
        if number + 1 < len(edges):
            phase_end = min(phase_end, edges[number + 1][0])
        value, moment = least_magnitude(time, output, crossing, phase_end)
        phase.offer(value, moment, crossing, rising, d_high)
        counts[rising, d_high] += 1

    for (rising, d_high), count in counts.items():
        if count < LEAST_EDGES:
            raise BenchError(f"{prefix}: {count} {'rising' if rising else 'falling'} edges judged with D "
                             f"{'high' if d_high else 'low'}, {LEAST_EDGES} needed")
    return dip, inner_dip, phase, settled, inner_settled, counts


# REPORT

def describe(dip):
    return (f"{'rising' if dip.rising else 'falling'} edge at {dip.crossing * 1e9:.4f} ns, D "
            f"{'high' if dip.d_high else 'low'}, {(dip.time - dip.crossing) * 1e12:.1f} ps after the crossing")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least |Q - QN| of the edge_dip cells after each clock edge")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "."), help=f"folder of {WAVES}")
    args = parser.parse_args(argv)

    try:
        waves = read_waves(Path(args.run) / WAVES)
        results = {cell: judge(waves, prefix, inner) for cell, (prefix, inner, _) in CELLS.items()}
    except (BenchError, OSError) as error:
        print(f"edge_dip: {error}", file=sys.stderr)
        return 1

    for cell, (dip, inner_dip, phase, settled, inner_settled, _) in results.items():
        inner = CELLS[cell][1]
        print(f"{cell}_dip_min_v = {dip.value:.6g}")
        print(f"{cell}_settled_v = {settled:.6g}")
        print(f"{cell}_dip_edge = {int(dip.rising)}")
        print(f"{cell}_dip_d = {int(dip.d_high)}")
        print(f"{cell}_dip_delay_ps = {(dip.time - dip.crossing) * 1e12:.4g}")
        print(f"{cell}_phase_min_v = {phase.value:.6g}")
        print(f"{cell}_{inner}_dip_min_v = {inner_dip.value:.6g}")
        print(f"{cell}_{inner}_settled_v = {inner_settled:.6g}")
    for cell, (dip, inner_dip, phase, _, _, counts) in results.items():
        pair = CELLS[cell][2]
        print(f"least {cell} |Q - QN|: {dip.value:.4f} V, {describe(dip)}; {sum(counts.values())} edges judged")
        print(f"least {cell} |{pair}|: {inner_dip.value:.4f} V, {describe(inner_dip)}")
        print(f"least {cell} |Q - QN| to the next crossing: {phase.value:.4f} V, {describe(phase)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
