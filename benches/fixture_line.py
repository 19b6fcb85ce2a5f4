import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("VCC", "VEE", "VBIAS")


class FixtureError(Exception):
    pass


def fixture_lines(path):
    """The element lines of a fixture file, less comments and blank lines."""
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"no fixture at {path}")
    lines = []
    for number, raw in enumerate(path.read_text().split("\n"), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FixtureError(f"{path}:{number}: a continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
            continue
        if line.startswith("."):
            raise FixtureError(f"{path}:{number}: '{line.split()[0]}' has no place in a fixture, which holds elements only")
        if not re.match(r"[A-Za-z]\w*\s+\S+\s+\S+", line):
            raise FixtureError(f"{path}:{number}: not an element line: {line!r}")
        lines.append(line)
    if not lines:
        raise FixtureError(f"{path} holds no element")
    nodes = {word.upper() for line in lines for word in line.split()[1:]}
    missing = [port for port in PORTS if port not in nodes]
    if missing:
        raise FixtureError(f"{path} never reaches {', '.join(missing)}")
    return lines


def toml_value(path):
    """The fixture as one TOML basic string, for the fixture key of a [[cell]] or [library]."""
    return json.dumps("\n".join(fixture_lines(path)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a fixture file as the one-line fixture key of signoff.")
    parser.add_argument("path", nargs="?", default=str(ROOT / "benches/vbias_fixture.spice"))
    args = parser.parse_args(argv)
    try:
        print(f"fixture = {toml_value(args.path)}")
    except FixtureError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
