import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import gdstk

from rules.layers import layer
from rules.table import KIT, USED, RuleError, kit_root, rule

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rules"
MISSES = Path(__file__).resolve().parent.parent / "signoff" / "pending"
MISS_KEY = "library:probe:"   # rows of the pending list that name a probe miss
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
TOP = "RULE_PROBES"

PITCH = 50.0  # probe cell, beyond the 20 um latch-up distances of the deck
ORIGIN = 20.0  # drawing origin inside a probe cell
PAIRS_PER_ROW = 5


class ProbeError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    rule: str
    check: str
    past: bool
    limit: float
    value: float
    box: tuple


@dataclass(frozen=True)
class Marker:
    check: str
    points: tuple


# DRAWING

class Sketch:
    def __init__(self, cell, x=0.0, y=0.0):
        self.cell = cell
        self.x = x
        self.y = y

    def rect(self, name, x0, y0, x1, y1, purpose="drawing"):
        number, datatype = layer(name, purpose)
        corner0 = (snap(self.x + x0), snap(self.y + y0))
        corner1 = (snap(self.x + x1), snap(self.y + y1))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=number, datatype=datatype))


def snap(value):
    return round(value * 1000.0) / 1000.0


def contact(s, x, y):
    s.rect("Cont", x, y, x + 0.16, y + 0.16)
    s.rect("Metal1", x - 0.05, y - 0.17, x + 0.21, y + 0.33)


def tie(s, x, y):
    s.rect("Activ", x, y, x + 0.5, y + 0.6)
    contact(s, x + 0.17, y + 0.22)


def ptap(s, x, y):
    tie(s, x, y)
    s.rect("pSD", x - 0.1, y - 0.1, x + 0.6, y + 0.7)


def mos(s, x, y):
    s.rect("Activ", x, y, x + 1.0, y + 0.6)
    s.rect("GatPoly", x + 0.44, y - 0.18, x + 0.57, y + 0.78)
    contact(s, x + 0.1, y + 0.22)
    contact(s, x + 0.75, y + 0.22)


def rppd(s, width=0.5, length=0.5, implant=0.18, gap=0.2, block=0.18, overhang=0.2):
    s.rect("GatPoly", 0, -0.46, width, length + 0.46)
    s.rect("PolyRes", 0, 0, width, length)
    s.rect("SalBlock", -overhang, 0, width + 0.2, length)
    s.rect("pSD", -implant, -0.66, width + 0.18, length + 0.66)
    s.rect("EXTBlock", -block, -0.66, width + 0.18, length + 0.66)
    s.rect("EXTBlock", -0.2, 0, width + 0.2, length)
    for bottom in (-gap - 0.16, length + gap):
        s.rect("Cont", 0.17, bottom, 0.33, bottom + 0.16)
        s.rect("Metal1", 0.12, bottom - 0.12, 0.38, bottom + 0.28)


def rsil(s, width=0.5, length=0.5, gap=0.12, block=0.18):
    s.rect("GatPoly", 0, -0.38, width, length + 0.38)
    s.rect("PolyRes", 0, 0, width, length)
    s.rect("RES", 0, 0, width, length)
    s.rect("EXTBlock", -block, -0.58, width + 0.18, length + 0.58)
    for bottom in (-gap - 0.16, length + gap):
        s.rect("Cont", 0.17, bottom, 0.33, bottom + 0.16)
        s.rect("Metal1", 0.12, bottom - 0.12, 0.38, bottom + 0.28)


# PROBES
# Each probe draws its rule with the probed dimension at v. Every other
# dimension keeps to its own rule, so only the probed one can be flagged.

def act_a(s, v):
    s.rect("Activ", 0, 0, v, 2)


def act_b(s, v):
    s.rect("Activ", 0, 0, 1, 2)
    s.rect("Activ", 1 + v, 0, 2 + v, 2)


def gat_a(s, v):
    s.rect("GatPoly", 0, 0, v, 2)


def gat_b(s, v):
    s.rect("GatPoly", 0, 0, 0.5, 2)
    s.rect("GatPoly", 0.5 + v, 0, 1 + v, 2)


def gat_c(s, v):
    s.rect("Activ", 0, 0, 1, 1)
    s.rect("GatPoly", 0.44, -0.2, 0.57, 1 + v)


def gat_d(s, v):
    s.rect("Activ", 0, 0, 1, 1)
    s.rect("GatPoly", 1 + v, 0, 1.5 + v, 1)


def cnt_a(s, v):
    s.rect("Activ", 0, 0, 0.6, 0.6)
    s.rect("Cont", 0.22, 0.22, 0.22 + v, 0.22 + v)
    s.rect("Metal1", 0.17, 0.05, 0.43, 0.55)


def cnt_b(s, v):
    s.rect("Activ", 0, 0, 0.72 + v, 0.6)
    s.rect("Cont", 0.2, 0.22, 0.36, 0.38)
    s.rect("Cont", 0.36 + v, 0.22, 0.52 + v, 0.38)
    s.rect("Metal1", 0.15, 0.05, 0.57 + v, 0.55)


def cnt_c(s, v):
    s.rect("Activ", 0, 0, 0.6, 0.6)
    contact(s, v, 0.22)


def cnt_d(s, v):
    s.rect("GatPoly", 0, 0, 0.6, 0.6)
    contact(s, v, 0.22)


def cnt_e(s, v):
    s.rect("Activ", 0, 0, 1.2, 0.6)
    s.rect("GatPoly", 0.4, -v - 0.26, 0.8, 0.8)
    contact(s, 0.52, -v - 0.16)


def cnt_f(s, v):
    s.rect("Activ", 0, 0, 0.89 + v, 0.6)
    contact(s, 0.1, 0.22)
    s.rect("GatPoly", 0.26 + v, -0.2, 0.39 + v, 0.8)


def psd_a(s, v):
    s.rect("pSD", 0, 0, v, 2)


def psd_b(s, v):
    s.rect("pSD", 0, 0, 0.5, 2)
    s.rect("pSD", 0.5 + v, 0, 1 + v, 2)


def psd_c(s, v):
    s.rect("NWell", 0, 0, 4, 2)
    s.rect("Activ", 1, 0.7, 1.6, 1.3)
    s.rect("pSD", 1 - v, 0.4, 1.9, 1.6)
    tie(s, 2.8, 0.7)


def psd_c1(s, v):
    tie(s, 0, 0)
    s.rect("pSD", -v, -0.1, 0.6, 0.7)


def psd_d(s, v):
    ptap(s, 0, 0)
    s.rect("Activ", 0.6 + v, 0, 1.1 + v, 0.6)


def psd_i(s, v):
    s.rect("NWell", -0.5, -0.6, 3, 1.2)
    mos(s, 0, 0)
    s.rect("pSD", -0.2, -v, 1.2, 0.9)
    tie(s, 2, 0)


def psd_j(s, v):
    mos(s, 0, 0)
    s.rect("pSD", 0, 0.6 + v, 1, 1.1 + v)


def nw_a(s, v):
    s.rect("NWell", 0, 0, v, 3)


def nw_b(s, v):
    # Both wells are strapped on Metal1, so the deck takes them as one net and
    # applies NW.b instead of the different-net NW.b1.
    s.rect("NWell", 0, 0, 1.5, 2)
    s.rect("NWell", 1.5 + v, 0, 3 + v, 2)
    tie(s, 0.5, 0.7)
    tie(s, 2 + v, 0.7)
    s.rect("Metal1", 0.62, 0.75, 2.38 + v, 1.25)


def nw_c(s, v):
    s.rect("NWell", 1 - v, 0, 4, 2)
    s.rect("Activ", 1, 0.7, 1.6, 1.3)
    s.rect("pSD", 0.8, 0.5, 1.8, 1.5)
    tie(s, 2.8, 0.7)


def nw_d(s, v):
    s.rect("NWell", 0, 0, 1, 2)
    s.rect("Activ", 1 + v, 0.5, 1.6 + v, 1.5)


def nw_e(s, v):
    s.rect("NWell", 1 - v, 0, 3, 2)
    tie(s, 1, 0.7)


def nw_f(s, v):
    s.rect("NWell", 0, 0, 1, 2)
    ptap(s, 1 + v, 0.7)


def m1_a(s, v):
    s.rect("Metal1", 0, 0, v, 2)


def m1_b(s, v):
    s.rect("Metal1", 0, 0, 0.2, 2)
    s.rect("Metal1", 0.2 + v, 0, 0.4 + v, 2)


def m1_c1(s, v):
    s.rect("Activ", 0, 0, 0.6, 0.6)
    s.rect("Cont", 0.22, 0.22, 0.38, 0.38)
    s.rect("Metal1", 0.22 - v, 0.22, 1.0, 0.38)


def m1_d(s, v):
    s.rect("Metal1", 0, 0, 0.2, v / 0.2)


def v1_a(s, v):
    s.rect("Via1", 0.05, 0.05, 0.05 + v, 0.05 + v)
    s.rect("Metal1", 0, 0, 0.3, 0.6)
    s.rect("Metal2", 0, 0, 0.3, 0.6)


def v1_b(s, v):
    s.rect("Via1", 0.05, 0.05, 0.24, 0.24)
    s.rect("Via1", 0.24 + v, 0.05, 0.43 + v, 0.24)
    s.rect("Metal1", 0, 0, 0.48 + v, 0.6)
    s.rect("Metal2", 0, 0, 0.48 + v, 0.6)


def v1_c(s, v):
    s.rect("Via1", v, 0.05, v + 0.19, 0.24)
    s.rect("Metal1", 0, 0, 0.5, 0.6)
    s.rect("Metal2", v - 0.05, 0, v + 0.24, 0.6)


def v1_c1(s, v):
    s.rect("Via1", 0.05, 0.05, 0.24, 0.24)
    s.rect("Metal1", 0.04, 0.05 - v, 0.25, 0.8)
    s.rect("Metal2", 0, 0, 0.29, 0.6)


def mn_a(s, v):
    s.rect("Metal2", 0, 0, v, 2)


def mn_b(s, v):
    s.rect("Metal2", 0, 0, 0.25, 2)
    s.rect("Metal2", 0.25 + v, 0, 0.5 + v, 2)


def mn_c(s, v):
    s.rect("Via1", v, 0.05, v + 0.19, 0.24)
    s.rect("Metal2", 0, 0, 0.5, 0.6)
    s.rect("Metal1", v - 0.05, 0, v + 0.24, 0.6)


def mn_d(s, v):
    s.rect("Metal2", 0, 0, 0.24, v / 0.24)


def vn_a(s, v):
    s.rect("Via2", 0.05, 0.05, 0.05 + v, 0.05 + v)
    s.rect("Metal2", 0, 0, 0.3, 0.6)
    s.rect("Metal3", 0, 0, 0.3, 0.6)


def vn_b(s, v):
    s.rect("Via2", 0.05, 0.05, 0.24, 0.24)
    s.rect("Via2", 0.24 + v, 0.05, 0.43 + v, 0.24)
    s.rect("Metal2", 0, 0, 0.48 + v, 0.6)
    s.rect("Metal3", 0, 0, 0.48 + v, 0.6)


def vn_c(s, v):
    s.rect("Via2", v, 0.05, v + 0.19, 0.24)
    s.rect("Metal2", 0, 0, 0.5, 0.6)
    s.rect("Metal3", v - 0.05, 0, v + 0.24, 0.6)


def vn_c1(s, v):
    s.rect("Via2", 0.05, 0.05, 0.24, 0.24)
    s.rect("Metal2", 0.04, 0.05 - v, 0.25, 0.8)
    s.rect("Metal3", 0, 0, 0.29, 0.6)


def rppd_a(s, v):
    rppd(s, width=v)


def rppd_b(s, v):
    rppd(s, implant=v)


def rppd_c(s, v):
    rppd(s, gap=v)


def rppd_d(s, v):
    rppd(s, block=v)


def rppd_e(s, v):
    rppd(s, length=v)


def sal_c(s, v):
    rppd(s, overhang=v)


def rsil_a(s, v):
    rsil(s, width=v)


def rsil_b(s, v):
    rsil(s, gap=v)


def rsil_e(s, v):
    rsil(s, block=v)


def rsil_f(s, v):
    rsil(s, length=v)


# Rule name -> (deck rule, drawing, direction of the past-limit step, area width).
# Rppd.c is both a minimum and a maximum. Its minimum side is the same test as
# Sal.e, so the probe steps past the maximum, which only Rppd.c checks.
SPECS = {
    "Act_a": ("Act.a", act_a, -1, None),
    "Act_b": ("Act.b", act_b, -1, None),
    "Gat_a": ("Gat.a", gat_a, -1, None),
    "Gat_b": ("Gat.b", gat_b, -1, None),
    "Gat_c": ("Gat.c", gat_c, -1, None),
    "Gat_d": ("Gat.d", gat_d, -1, None),
    "Cnt_a": ("Cnt.a", cnt_a, -1, None),
    "Cnt_b": ("Cnt.b", cnt_b, -1, None),
    "Cnt_c": ("Cnt.c", cnt_c, -1, None),
    "Cnt_d": ("Cnt.d", cnt_d, -1, None),
    "Cnt_e": ("Cnt.e", cnt_e, -1, None),
    "Cnt_f": ("Cnt.f", cnt_f, -1, None),
    "pSD_a": ("pSD.a", psd_a, -1, None),
    "pSD_b": ("pSD.b", psd_b, -1, None),
    "pSD_c": ("pSD.c", psd_c, -1, None),
    "pSD_c1": ("pSD.c1", psd_c1, -1, None),
    "pSD_d": ("pSD.d", psd_d, -1, None),
    "pSD_i": ("pSD.i", psd_i, -1, None),
    "pSD_j": ("pSD.j", psd_j, -1, None),
    "NW_a": ("NW.a", nw_a, -1, None),
    "NW_b": ("NW.b", nw_b, -1, None),
    "NW_c": ("NW.c", nw_c, -1, None),
    "NW_d": ("NW.d", nw_d, -1, None),
    "NW_e": ("NW.e", nw_e, -1, None),
    "NW_f": ("NW.f", nw_f, -1, None),
    "M1_a": ("M1.a", m1_a, -1, None),
    "M1_b": ("M1.b", m1_b, -1, None),
    "M1_c1": ("M1.c1", m1_c1, -1, None),
    "M1_d": ("M1.d", m1_d, -1, 0.2),
    "V1_a": ("V1.a", v1_a, -1, None),
    "V1_b": ("V1.b", v1_b, -1, None),
    "V1_c": ("V1.c", v1_c, -1, None),
    "V1_c1": ("V1.c1", v1_c1, -1, None),
    "Mn_a": ("M2.a", mn_a, -1, None),
    "Mn_b": ("M2.b", mn_b, -1, None),
    "Mn_c": ("M2.c", mn_c, -1, None),
    "Mn_d": ("M2.d", mn_d, -1, 0.24),
    "Vn_a": ("V2.a", vn_a, -1, None),
    "Vn_b": ("V2.b", vn_b, -1, None),
    "Vn_c": ("V2.c", vn_c, -1, None),
    "Vn_c1": ("V2.c1", vn_c1, -1, None),
    "Rppd_a": ("Rppd.a", rppd_a, -1, None),
    "Rppd_b": ("Rppd.b", rppd_b, -1, None),
    "Rppd_c": ("Rppd.c", rppd_c, 1, None),
    "Rppd_d": ("Rppd.d", rppd_d, -1, None),
    "Rppd_e": ("Rppd.e", rppd_e, -1, None),
    "Sal_c": ("Sal.c", sal_c, -1, None),
    "Rsil_a": ("Rsil.a", rsil_a, -1, None),
    "Rsil_b": ("Rsil.b", rsil_b, -1, None),
    "Rsil_e": ("Rsil.e", rsil_e, -1, None),
    "Rsil_f": ("Rsil.f", rsil_f, -1, None),
}


def probed_rules():
    names = [name for name in USED if name != "grid"]
    missing = [name for name in names if name not in SPECS]
    if missing:
        raise ProbeError(f"no probe is drawn for {', '.join(missing)}")
    return names


def probe_value(name, past):
    limit = rule(name)
    if not past:
        return limit
    _, _, direction, area_width = SPECS[name]
    step = direction * rule("grid")
    # An area rule steps the length of a strip of fixed width by one grid step.
    return limit + step * (area_width or 1.0)


def draw(cell, name, past, x=0.0, y=0.0):
    value = probe_value(name, past)
    sketch = Sketch(cell, x, y)
    SPECS[name][1](sketch, value)

    # Every probe carries its own substrate tie, so that latch-up rule LU.b
    # never depends on a neighbouring probe.
    ptap(sketch, -3, 0)
    return value


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    probes = []
    for index, name in enumerate(probed_rules()):
        row, pair = divmod(index, PAIRS_PER_ROW)
        for past in (False, True):
            column = 2 * pair + int(past)
            x0, y0 = column * PITCH, row * PITCH
            value = draw(top, name, past, x0 + ORIGIN, y0 + ORIGIN)
            box = (x0, y0, x0 + PITCH, y0 + PITCH)
            probes.append(Probe(name, SPECS[name][0], past, rule(name), value, box))
    return library, probes


# REPORT DATABASE

POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
SHAPES = ("polygon", "box", "edge", "edge-pair", "path", "text")


def parse_lyrdb(path, top=TOP):
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"the deck wrote no report database at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ProbeError(f"the report database {path} is not valid XML: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ProbeError(f"the report database {path} has no categories or items section")

    categories = {unquote(entry.findtext("name") or "", path) for entry in root.find("categories").iter("category")}

    markers = []
    for item in root.find("items").findall("item"):
        check = unquote(item.findtext("category") or "", path)
        cell = (item.findtext("cell") or "").strip()
        # Probes are drawn flat, so a marker in any other cell would carry
        # coordinates that the probe boxes cannot place.
        if cell.split(":")[0] != top:
            raise ProbeError(f"the report database {path} has a {check} marker in cell {cell!r}, not in {top}")

        points = []
        for value in item.iter("value"):
            text = (value.text or "").strip()
            kind = text.split(":", 1)[0].strip()
            if kind not in SHAPES:
                continue
            points.extend((float(x), float(y)) for x, y in POINT.findall(text.split(":", 1)[1]))
        if not check or not points:
            raise ProbeError(f"the report database {path} has a marker without rule or position: {ElementTree.tostring(item, encoding='unicode')[:200]}")
        markers.append(Marker(check, tuple(points)))
    return categories, markers


def unquote(text, path):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        text = text[1:-1]
    if not text or "'" in text:
        raise ProbeError(f"the report database {path} has a rule name that cannot be read: {text!r}")
    return text


# VERDICT

def attribute(markers, probes):
    found = {index: set() for index in range(len(probes))}
    strays = []
    for marker in markers:
        owner = None
        for index, probe in enumerate(probes):
            x0, y0, x1, y1 = probe.box
            if all(x0 <= x <= x1 and y0 <= y <= y1 for x, y in marker.points):
                owner = index
                break
        if owner is None:
            strays.append(marker)
        else:
            found[owner].add(marker.check)
    return found, strays


def read_misses(path=MISSES):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ProbeError(f"cannot read the list of probe misses {path}: {error.strerror or error}") from error

    misses = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith(MISS_KEY):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ProbeError(f"{path}:{number} names {parts[0]} without the reason")
        misses[parts[0][len(MISS_KEY):]] = parts[1].strip()
    return misses


@dataclass(frozen=True)
class Row:
    rule: str
    check: str
    limit: float
    value: float
    at_limit: str
    past_limit: str
    verdict: str


def describe(checks):
    return "clean" if not checks else "flagged " + ",".join(sorted(checks))


def judge(probes, found, strays, categories, misses):
    rows = []
    failures = []

    pairs = {}
    for index, probe in enumerate(probes):
        pairs.setdefault(probe.rule, {})[probe.past] = (probe, found.get(index, set()))

    for name in misses:
        if name not in pairs:
            failures.append(f"{name} is listed as a miss but has no probe")

    for name, pair in pairs.items():
        if set(pair) != {False, True}:
            failures.append(f"{name} does not have both an at-limit and a past-limit probe")
            continue
        (limit_probe, limit_checks), (past_probe, past_checks) = pair[False], pair[True]
        check = limit_probe.check

        problems = []
        if check not in categories:
            problems.append(f"the deck reported no rule {check} at all")
        if limit_checks:
            problems.append(f"at its limit it is flagged {','.join(sorted(limit_checks))}")
        if not past_checks:
            problems.append("past its limit it is not flagged")
        elif past_checks != {check}:
            problems.append(f"past its limit it is flagged {','.join(sorted(past_checks))}")

        if name in misses:
            verdict = "listed miss" if problems else "FAIL (listed miss no longer misses)"
            if not problems:
                failures.append(f"{name} ({check}) is listed as a miss in signoff/pending but the deck now flags it correctly")
        elif problems:
            verdict = "FAIL"
            failures.extend(f"{name} ({check}): {problem}" for problem in problems)
        else:
            verdict = "pass"

        rows.append(Row(name, check, limit_probe.limit, past_probe.value, describe(limit_checks), describe(past_checks), verdict))

    for marker in strays:
        failures.append(f"marker of {marker.check} at {marker.points[0]} lies in no probe")
    return rows, failures


def format_table(rows):
    header = ("rule", "deck rule", "limit", "past value", "at limit", "past limit", "verdict")
    lines = [header]
    for row in rows:
        lines.append((row.rule, row.check, f"{row.limit:g}", f"{row.value:.4g}", row.at_limit, row.past_limit, row.verdict))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    text.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(text) + "\n"


# DECK RUN

def run_deck(gds, run_dir, cores):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise ProbeError("PYTHON_EXE is not set, so the kit's run_drc.py cannot be started")
    script = kit_root(KIT) / RUN_DRC
    if not script.is_file():
        raise ProbeError(f"the kit's DRC runner {script} is missing")

    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [python, str(script), f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={TOP}", "--no_density", f"--mp={cores}"]

    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start

    log = run_dir.parent / "drc.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)

    # run_drc.py exits 1 when it finds violations, which the past-limit probes
    # always cause, and it only logs a table whose KLayout run failed.
    output = result.stdout + result.stderr
    if result.returncode not in (0, 1) or "generated an exception" in output or "Traceback" in output:
        raise ProbeError(f"the deck failed (exit {result.returncode}), see {log}")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise ProbeError(f"expected one merged report database in {run_dir}, found {len(reports)}, see {log}")
    return reports[0], seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rules.probes")
    parser.add_argument("--mp", type=int, default=4, help="parallel deck tables (default 4)")
    arguments = parser.parse_args(argv)

    try:
        misses = read_misses()
        library, probes = build()
        BUILD.mkdir(parents=True, exist_ok=True)
        gds = BUILD / "probes.gds"
        library.write_gds(gds)

        report, seconds = run_deck(gds, BUILD / "drc", arguments.mp)
        categories, markers = parse_lyrdb(report)
        found, strays = attribute(markers, probes)
        rows, failures = judge(probes, found, strays, categories, misses)
    except (ProbeError, RuleError) as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1

    table = format_table(rows)
    table += f"\n{len(probes)} probes, {len(markers)} markers, deck run {seconds:.0f} s with --mp={arguments.mp}\n"
    if failures:
        table += "\nFAILURES\n" + "".join(f"{failure}\n" for failure in failures)
    (BUILD / "probes.txt").write_text(table)
    print(table, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
