import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"

USED = (
    "grid",
    # FEOL
    "Act_a", "Act_b",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_i", "pSD_j",
    "NW_a", "NW_b", "NW_c", "NW_d", "NW_e", "NW_f",
    # BEOL
    "M1_a", "M1_b", "M1_c1", "M1_d",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_d",
    "Vn_a", "Vn_b", "Vn_c", "Vn_c1",
    # RESISTORS
    "Rppd_a", "Rppd_b", "Rppd_c", "Rppd_d", "Rppd_e",
    "Rsil_a", "Rsil_b", "Rsil_e", "Rsil_f",
    "Sal_c",
)


class RuleError(Exception):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise RuleError(f"kit {kit!r} is not supported, the rule table reads only {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's technology JSON cannot be found")
    return Path(root) / KIT


def load(kit=KIT, path=None):
    if kit != KIT:
        raise RuleError(f"kit {kit!r} is not supported, the rule table reads only {KIT}")
    path = Path(path) if path is not None else kit_root(kit) / TECH_JSON

    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the kit's technology JSON {path}: {error.strerror or error}") from error
    try:
        data = json.loads(text)
    except ValueError as error:
        raise RuleError(f"the kit's technology JSON {path} is not valid JSON: {error}") from error

    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise RuleError(f"the kit's technology JSON {path} has no drc_rules table")
    return rules


_cache = {}


def rule(name):
    if not _cache:
        _cache.update(load())

    if name not in _cache:
        raise RuleError(f"rule {name!r} is not in drc_rules of the kit's technology JSON")
    value = _cache[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"rule {name!r} has the value {value!r} in the kit's technology JSON, not a number")
    return float(value)


def clear():
    _cache.clear()
