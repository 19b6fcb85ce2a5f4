import json

import pytest

from rules import layers, table
from rules.table import USED, RuleError, load, rule


@pytest.fixture
def kit_rules():
    return json.loads((table.kit_root() / table.TECH_JSON).read_text())["drc_rules"]


# RULE VALUES

def test_known_rule_is_the_json_value(kit_rules):
    assert rule("M1_a") == kit_rules["M1_a"]
    assert rule("NW_e") == kit_rules["NW_e"]


def test_every_used_rule_is_in_the_kit(kit_rules):
    for name in USED:
        assert rule(name) == kit_rules[name]
    assert len(set(USED)) == len(USED)


def test_rule_missing_from_the_kit_fails():
    with pytest.raises(RuleError, match=r"'M1_zz' is not in drc_rules"):
        rule("M1_zz")


def test_rule_without_a_number_fails(kit_rules):
    text_rules = [name for name, value in kit_rules.items() if isinstance(value, str)]
    assert text_rules
    with pytest.raises(RuleError, match="not a number"):
        rule(text_rules[0])


def test_other_kit_fails():
    with pytest.raises(RuleError, match="'nokit' is not supported"):
        load(kit="nokit")


def test_missing_json_fails(tmp_path):
    with pytest.raises(RuleError, match="cannot read"):
        load(path=tmp_path / "absent.json")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text('{"drc_rules": {"M1_a": 0.16,')
    with pytest.raises(RuleError, match="not valid JSON"):
        load(path=path)


@pytest.mark.parametrize("text", ['{"Layers": {}}', '{"drc_rules": {}}', '{"drc_rules": [0.16]}', "[]"])
def test_json_without_drc_rules_fails(tmp_path, text):
    path = tmp_path / "tech.json"
    path.write_text(text)
    with pytest.raises(RuleError, match="no drc_rules"):
        load(path=path)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        load()


# LAYERS

def test_layer_purposes():
    assert layers.layer("Metal1") == (8, 0)
    assert layers.layer("Metal1", "pin") == (8, 2)
    assert layers.layer("nSD", "block") == (7, 21)
    assert layers.layer("Via2") != layers.layer("Via1")


def test_unknown_layer_fails():
    with pytest.raises(layers.LayerError, match="'Metal9.drawing' is not in"):
        layers.layer("Metal9")
    with pytest.raises(layers.LayerError, match="'Metal1.wire' is not in"):
        layers.layer("Metal1", "wire")


def test_garbled_layer_properties_fail(tmp_path):
    path = tmp_path / "kit.lyp"
    path.write_text("<layer-properties><properties><name>Metal1.drawing")
    with pytest.raises(layers.LayerError, match="not valid XML"):
        layers.load(path=path)
    with pytest.raises(layers.LayerError, match="cannot read"):
        layers.load(path=tmp_path / "absent.lyp")
    path.write_text("<layer-properties></layer-properties>")
    with pytest.raises(layers.LayerError, match="name no layers"):
        layers.load(path=path)
