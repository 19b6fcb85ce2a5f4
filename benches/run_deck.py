import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

POINTS = {
    "tt": {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 3.3, "temp": 27},
    "ss": {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 3.135, "temp": 125},
    "ss_cold": {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 3.135, "temp": -40, "vee_drop": 0.01},
    "ff_hot": {"process": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "vdd": 3.465, "temp": 125},
    "ff_cold": {"process": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "vdd": 3.465, "temp": -40},
    "ss_hot_high": {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 3.465, "temp": 125},
}
CORNER_KEYS = ("process", "res", "cap", "hbt", "vdd", "temp")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!|(\w+)\s*=\s*failed\s*$)")


class DeckError(Exception):
    pass


def point_settings(name, changes=()):
    if name not in POINTS:
        raise DeckError(f"unknown point {name!r}; known: {', '.join(POINTS)}")
    settings = dict(POINTS[name])
    for change in changes:
        key, _, value = change.partition("=")
        if not key or not value:
            raise DeckError(f"a change is NAME=VALUE, not {change!r}")
        key = key.strip().lower()
        if key in ("process", "res", "cap", "hbt"):
            settings[key] = value.strip()
            continue
        try:
            settings[key] = float(value)
        except ValueError:
            raise DeckError(f"{key} takes a number, not {value!r}") from None
    return settings


def header(settings):
    models = Path(os.environ["PDK_ROOT"], KIT, "libs.tech/ngspice/models")
    process = settings["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{settings['res']}",
                "CAP": f"cap_{settings['cap']}", "HBT": f"hbt_{settings['hbt']}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    return lines + [f".temp {settings['temp']:g}"]


def expected_figures(deck_text):
    """The names that the deck's measures and prints promise."""
    names = re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+)", deck_text)
    for line in re.findall(r"(?im)^\s*print\s+(.*)$", deck_text):
        names += [word for word in line.split() if re.fullmatch(r"[A-Za-z_]\w*", word)]
    return list(dict.fromkeys(name.lower() for name in names))


def assemble(deck_path, settings):
    """The deck with the models and temperature after its title, its includes made absolute, and the point's
    parameters after its body, where the last .param wins as under signoff."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise DeckError(f"no deck at {deck_path}")
    lines = deck_path.read_text().split("\n")
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise DeckError(f"{deck_path} has no title line")

    def absolute(match):
        target = Path(match[2])
        return f"{match[1]}{target if target.is_absolute() else (deck_path.parent / target).resolve()}"

    body = [re.sub(r"""(?i)^(\s*\.include\s+['"]?)([^'"\s]+)""", absolute, line) for line in lines[1:]]
    body = [line for line in body if line.strip().lower() != ".end"]
    params = [f".param {key}={value}" for key, value in settings.items() if key not in CORNER_KEYS or key == "vdd"]
    return "\n".join([lines[0], *header(settings), *body, *params, ".end", ""])


def parse_figures(log_text, expected):
    """{name: value} of the expected figures. An ngspice error, a failed measure, or a missing or unreadable
    figure raises DeckError."""
    if not expected:
        raise DeckError("the deck promises no figure: it has no meas or print line")
    errors = [line.strip() for line in log_text.split("\n") if ERROR.search(line)]
    if errors:
        raise DeckError(f"ngspice: {errors[0][:200]}")
    failed = [next(filter(None, match)) for match in FAILED.findall(log_text)]
    if failed:
        raise DeckError(f"measure failed: {', '.join(dict.fromkeys(name.lower() for name in failed))}")
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", log_text):
        if name.lower() in expected:
            if not re.fullmatch(rf"{NUMBER},?", value):
                raise DeckError(f"figure {name} is not a number: {value!r}")
            found[name.lower()] = float(value.rstrip(","))
    missing = [name for name in expected if name not in found]
    if missing:
        raise DeckError(f"the log has no figure {', '.join(missing)}")
    return found


def simulate(deck_path, settings, folder, minutes=10):
    """(figures, seconds). The run folder gets the deck, the kit's start-up file and the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"], KIT, "libs.tech/ngspice/.spiceinit")
    if not init.exists():
        raise DeckError(f"no ngspice start-up file at {init}")
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    text = assemble(deck_path, settings)
    (folder / "deck.sp").write_text(text)
    environment = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise DeckError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"ngspice ran longer than {minutes} min") from None
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise DeckError(f"ngspice exit code {done.returncode}; see {folder / 'run.log'}")
    figures = parse_figures(log, expected_figures(Path(deck_path).read_text()))
    return figures, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck at one point with the kit's models.")
    parser.add_argument("deck")
    parser.add_argument("--point", default="tt", help=", ".join(POINTS))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change a corner part (process res cap hbt vdd temp) or a deck parameter")
    parser.add_argument("--run", help="run folder (default build/benches/DECK_POINT)")
    parser.add_argument("--minutes", type=float, default=10)
    args = parser.parse_args(argv)
    try:
        settings = point_settings(args.point, args.set)
        folder = Path(args.run) if args.run else ROOT / "build/benches" / f"{Path(args.deck).stem}_{args.point}"
        figures, seconds = simulate(args.deck, settings, folder, args.minutes)
    except DeckError as error:
        print(f"FAIL {args.deck} at {args.point}: {error}", file=sys.stderr)
        return 1
    width = max(map(len, figures))
    lines = [f"{name:<{width}} = {value:.6g}" for name, value in figures.items()]
    lines.append(f"{'seconds':<{width}} = {seconds:.2f}")
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
