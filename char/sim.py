import os
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
LIMITS = ROOT / "signoff" / "plesiosync.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict)

    def header(self):
        lines = [
            f"* {self.name}, {self.vdd} V, {self.temp} C",
            f".lib {MODELS}/cornerMOSlv.lib mos_{self.process}",
            f".lib {MODELS}/cornerMOShv.lib mos_{self.process}",
            f".lib {MODELS}/cornerRES.lib res_{self.res}",
            f".lib {MODELS}/cornerCAP.lib cap_{self.cap}",
            f".lib {MODELS}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {MODELS}/cornerDIO.lib dio_{self.process}",
            f".temp {self.temp}",
            f".param vdd={self.vdd}",
        ]
        lines += [f".param {name}={value}" for name, value in self.params.items()]
        return "\n".join(lines)


def corners(path=LIMITS):
    """The corners of the locked specification, by name."""
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for row in table.get("corner", []):
        found[row["name"]] = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                                    row.get("res", "typ"), row.get("cap", "typ"), row.get("hbt", "typ"),
                                    dict(row.get("params", {})))
    if not found:
        raise SimError(f"no corner in {path}")
    return found


def netlists(cells, folder=EXTRACTED):
    """Include lines of the extracted netlists, which must all exist."""
    lines = []
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise SimError(f"no extracted netlist {path}; run signoff extract first")
        lines.append(f".include {path}")
    return "\n".join(lines)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as time plus one array per name."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(value) for value in line.split()])
        except ValueError:
            raise SimError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if len(rows) < 3:
        raise SimError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if table.shape[1] != 2 * len(names):
        raise SimError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    waves = {"time": table[:, 0]}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def spiceinit(folder):
    """A run folder with the kit's OSDI models loaded and one ngspice thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = "".join(f"osdi '{KIT / 'osdi' / name}'\n" for name in OSDI)
    (folder / ".spiceinit").write_text(init + "set num_threads=1\n")


def attempt(deck, folder, log):
    """One ngspice run of a deck; the first error line, or None."""
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    env.pop("SPICE_USERINIT_DIR", None)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / log).write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "simulation(s) aborted" in lowered:
            return line.strip()
    if result.returncode != 0:
        return f"ngspice exit {result.returncode}"
    return None


def run(deck, folder, names):
    """Run one ngspice deck in its own folder and return the vectors that it wrote.

    A deck whose operating point fails under KLU runs once more with the default solver.
    """
    folder = Path(folder)
    spiceinit(folder)
    wave = folder / "waves.dat"
    if wave.exists():
        wave.unlink()
    error = attempt(deck, folder, "run.log")
    if error and ".option klu " in deck:
        # The operating point of BIASREF_X1 fails under KLU for some orderings of the extracted netlist, which
        # changes from one extraction to the next; the default solver converged on those we saw.
        error = attempt(deck.replace(".option klu ", ".option ", 1), folder, "run_sparse.log")
    if error:
        raise SimError(f"{folder}: {error}")
    return read_wrdata(wave, names)
