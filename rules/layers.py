import re
import xml.etree.ElementTree as ElementTree

from rules.table import KIT, RuleError, kit_root

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


class LayerError(RuleError):
    pass


def load(kit=KIT, path=None):
    path = path if path is not None else kit_root(kit) / LAYER_PROPERTIES

    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise LayerError(f"cannot read the kit's layer properties {path}: {error.strerror or error}") from error
    except ElementTree.ParseError as error:
        raise LayerError(f"the kit's layer properties {path} are not valid XML: {error}") from error

    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if "." not in name or not match:
            continue
        table[name] = (int(match.group(1)), int(match.group(2)))
    if not table:
        raise LayerError(f"the kit's layer properties {path} name no layers")
    return table


_cache = {}


def layer(name, purpose="drawing"):
    if not _cache:
        _cache.update(load())

    key = f"{name}.{purpose}"
    if key not in _cache:
        raise LayerError(f"layer {key!r} is not in the kit's layer properties")
    return _cache[key]
