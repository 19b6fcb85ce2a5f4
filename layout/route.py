import sys
from collections import defaultdict
from pathlib import Path

from layout.draw import Box
from rules.table import rule

WIRE = {1: 0.2, 2: 0.2, 3: 0.2}   # Metal1 keeps 0.2 so that a Via1 pad sits on it


class RoutingError(Exception):
    pass


class Router:
    """Nets drawn as Metal2 columns into Metal3 tracks, with every shape kept per net for a spacing check."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = defaultdict(list)   # metal level -> [(net, box)]

    def add(self, level, net, box):
        self.canvas.rect(f"Metal{level}", box)
        self.shapes[level].append((net, box))
        return box

    def wire(self, level, net, x0, y0, x1, y1, width=None):
        """A straight wire between two points on one metal, centred on the line."""
        half = (width or WIRE[level]) / 2
        if abs(x0 - x1) < 1e-9:
            return self.add(level, net, Box(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half))
        if abs(y0 - y1) < 1e-9:
            return self.add(level, net, Box(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half))
        raise RoutingError(f"{net}: a wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")

    def via(self, level, net, x, y):
        """Pads as narrow as the wires they join: Metal2 runs vertically, Metal1 and Metal3 horizontally."""
        self.canvas.via(level, x, y)
        size = rule("V1_a") if level == 1 else rule("Vn_a")
        end = size / 2 + 0.05
        for metal in (level, level + 1):
            enclosure = rule("V1_c") if metal == 1 else rule("Vn_c")
            side = max(size / 2 + enclosure, WIRE[metal] / 2)
            if metal == 2:
                self.add(metal, net, Box(x - side, y - end, x + side, y + end))
            else:
                self.add(metal, net, Box(x - end, y - side, x + end, y + side))

    def track(self, net, y, x0, x1, width=None):
        return self.wire(3, net, x0, y, x1, y, width)

    def keep(self, level, net, box):
        """Record a shape drawn elsewhere (a device pad, a rail) for the spacing check."""
        self.shapes[level].append((net, box))

    def problems(self):
        """Pairs of nets whose shapes on one metal are closer than the kit's spacing."""
        space = {1: rule("M1_b"), 2: rule("Mn_b"), 3: rule("Mn_b")}
        problems = []
        for level, shapes in self.shapes.items():
            for index, (net, box) in enumerate(shapes):
                for other, near in shapes[index + 1:]:
                    if net == other:
                        continue
                    gap_x = max(near.x0 - box.x1, box.x0 - near.x1)
                    gap_y = max(near.y0 - box.y1, box.y0 - near.y1)
                    if max(gap_x, gap_y) < space[level] - 1e-9:
                        problems.append(f"Metal{level}: {net} {box} and {other} {near}")
        return problems


def report(paths):
    """Fail on any routing report that lists a problem, or that is missing."""
    failed = False
    for path in paths:
        path = Path(path)
        if not path.is_file():
            print(f"{path}: missing")
            failed = True
            continue
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        if not lines or not lines[0].startswith("spacing problems:"):
            print(f"{path}: not a routing report")
            failed = True
            continue
        count = int(lines[0].split(":")[1])
        if count != len(lines) - 1:
            print(f"{path}: counts {count} problems but lists {len(lines) - 1}")
            failed = True
        elif count:
            print(f"{path}: {count} spacing problems, first: {lines[1]}")
            failed = True
        else:
            print(f"{path}: no spacing problem")
    return not failed


if __name__ == "__main__":
    sys.exit(0 if report(sys.argv[1:]) else 1)
