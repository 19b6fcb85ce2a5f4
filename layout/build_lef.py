import importlib.util
import sys
from pathlib import Path

from layout.lef import write_lef, write_site

ROOT = Path(__file__).resolve().parent.parent


def pins_of(cell):
    path = ROOT / "cells" / cell / f"{cell}.py"
    spec = importlib.util.spec_from_file_location(cell, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.PINS


if __name__ == "__main__":
    out = Path(sys.argv[1])
    write_site(out / "CMLSite.lef")
    for cell in sys.argv[2:]:
        write_lef(ROOT / "build" / "gds" / f"{cell}.gds", cell, pins_of(cell), out / f"{cell}.lef")
