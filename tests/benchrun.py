import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LATCH_INCLUDE = ".include ../cells/CMLLAT_X1/CMLLAT_X1.spice"
BIAS_INCLUDE = ".include ../cells/BIASREF_X1/BIASREF_X1.spice"
C2C_INCLUDE = ".include ../cells/CML2CMOS_X1/CML2CMOS_X1.spice"
STDCELL_INCLUDE = ".include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INVERTER_LOAD = """.subckt sg13g2_inv_1 Y A VDD VSS
C1 A VSS 3f
R1 Y VSS 1meg
.ends
"""
FIGURE = re.compile(r"^(\w+)\s+=\s+([-+\d.eE]+)", re.M)


def with_params(text, params):
    """The stand-in text with the .param values that it holds replaced, and the params it does not hold."""
    rest = {}
    for name, value in params.items():
        text, count = re.subn(rf"(?<=\s){name}=[^\s]+", f"{name}={value}", text, count=1)
        if count == 0:
            rest[name] = value
    return text, rest


def renamed(text, node):
    """The stand-in with one inner node renamed everywhere, as if the netlist had lost it."""
    return re.sub(rf"(?<=\s){node}(?=\s)", f"{node}_renamed", text)


def run_deck(tmp_path, bench, standins, required=(), params=None):
    """Run a bench on the stand-in devices, each include line of standins replaced by the stand-in text it maps to.

    params replace .param values of the bench itself.
    """
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "bench_devices.spice", tmp_path)
    deck = (ROOT / "benches" / f"{bench}.spice").read_text()
    deck, rest = with_params(deck, params or {})
    assert not rest, f"{bench} has no parameters {sorted(rest)}"
    for line in required:
        assert line in deck, f"{bench} has no line {line!r}"
    for include in re.findall(r"^\.include (\S+)$", deck, re.M):
        if (ROOT / "benches" / include).is_file():
            shutil.copy(ROOT / "benches" / include, tmp_path)

    title, body = deck.split("\n", 1)
    deck = f"{title}\n.include bench_devices.spice\n{body}"
    for index, (line, text) in enumerate(standins.items()):
        if line in deck:
            name = f"standin_{index}.spice"
            (tmp_path / name).write_text(text)
            deck = deck.replace(line, f".include {name}")
    (tmp_path / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}
