import json

import pytest

from knurl import rules as kit_rules
from knurl.rules import RuleError


def write_values(folder, table):
    path = folder / "values.json"
    path.write_text(json.dumps({"drc_rules": table}))
    return path


@pytest.mark.parametrize("name, value", [("Act_a", 0.15), ("Gat_a", 0.13), ("Cnt_a", 0.16), ("M1_b", 0.18)])
def test_kit_values(rules, name, value):
    assert rules[name] == value
    assert isinstance(rules[name], float)


def test_kit_file_is_default(rules):
    assert rules.source == kit_rules.rule_file()
    assert rules.source.name == "sg13g2_tech_default.json"


def test_kit_placeholder_is_refused(rules):
    # the kit ships LBE_h as the text "No value"
    assert "LBE_h" in rules
    with pytest.raises(RuleError, match="LBE_h"):
        rules["LBE_h"]


def test_missing_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(RuleError, match="absent.json"):
        kit_rules.load(path)


def test_unknown_kit():
    with pytest.raises(RuleError, match="nokit"):
        kit_rules.load(kit="nokit")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        kit_rules.load()


def test_missing_rule(tmp_path):
    table = kit_rules.load(write_values(tmp_path, {"Act_a": 0.15}))
    assert table["Act_a"] == 0.15
    assert "Gat_a" not in table
    with pytest.raises(RuleError, match="Gat_a"):
        table["Gat_a"]


def test_integer_rule(tmp_path):
    table = kit_rules.load(write_values(tmp_path, {"Pad_a": 70}))
    assert table["Pad_a"] == 70.0
    assert isinstance(table["Pad_a"], float)


@pytest.mark.parametrize("value", ["0.15", "No value", True, False, "nan", "NaN", None, [0.15], {"min": 0.15}],
                         ids=["text", "placeholder", "true", "false", "nan", "NaN", "null", "list", "table"])
def test_not_a_number(tmp_path, value):
    table = kit_rules.load(write_values(tmp_path, {"Act_a": value}))
    with pytest.raises(RuleError, match="Act_a"):
        table["Act_a"]


@pytest.mark.parametrize("literal", ["NaN", "Infinity", "-Infinity"])
def test_not_finite(tmp_path, literal):
    # python's json reader takes these literals, so the table must refuse them
    path = tmp_path / "values.json"
    path.write_text(f'{{"drc_rules": {{"Act_a": {literal}}}}}')
    table = kit_rules.load(path)
    with pytest.raises(RuleError, match="Act_a"):
        table["Act_a"]


@pytest.mark.parametrize("text", ["drc_rules = {Act_a = 0.15}", "", '{"drc_rules": {"Act_a": 0.15}'],
                         ids=["toml", "empty", "truncated"])
def test_not_json(tmp_path, text):
    path = tmp_path / "values.json"
    path.write_text(text)
    with pytest.raises(RuleError, match="not JSON"):
        kit_rules.load(path)


@pytest.mark.parametrize("data", [{"rules": {"Act_a": 0.15}}, {"drc_rules": [0.15]}, {"drc_rules": None}, [0.15], {}],
                         ids=["other-key", "list", "null", "top-list", "empty"])
def test_no_rule_table(tmp_path, data):
    path = tmp_path / "values.json"
    path.write_text(json.dumps(data))
    with pytest.raises(RuleError, match="drc_rules"):
        kit_rules.load(path)
