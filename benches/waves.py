import bisect
import math
from pathlib import Path

from benches.limits import BenchError


def read_columns(path, names=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    The first column must be time or a sweep that never runs backwards. Two neighbouring points may be equal, because
    ngspice writes points closer than the printed digits near a breakpoint.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no wave file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = lines[0].split() if lines else []
    if not header or len(set(header)) != len(header):
        raise BenchError(f"{path}: no header of distinct vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")

    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != len(header):
                raise ValueError
            values = [float(field) for field in fields]
            if not all(map(math.isfinite, values)):
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}:{number} does not parse: {line[:60]!r}") from None
        for name, value in zip(header, values):
            columns[name].append(value)

    scale = columns[header[0]]
    if len(scale) < 2 or scale[-1] <= scale[0]:
        raise BenchError(f"{path} holds fewer than two points")
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"{path}: {header[0]} runs backwards")
    return columns


def interpolate(xs, ys, x):
    """ys linearly interpolated at x, which must lie within xs; xs may hold equal neighbours."""
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"{x:.4e} lies outside the run, {xs[0]:.4e} to {xs[-1]:.4e}")
    high = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    low = high - 1
    if xs[high] == xs[low]:
        return ys[low]
    return ys[low] + (x - xs[low]) / (xs[high] - xs[low]) * (ys[high] - ys[low])
