import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from knurl import ngspice, rules as kit_rules
from knurl.ngspice import SpiceError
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


def same_refusal(message):
    with pytest.raises(RuleError) as rule_error:
        kit_rules.load()
    with pytest.raises(SpiceError) as spice_error:
        ngspice.pdk_root()
    assert str(rule_error.value) == str(spice_error.value)
    assert message in str(rule_error.value)


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_pdk_root_not_set(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    same_refusal("PDK_ROOT is not set")


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    same_refusal(f"kit ihp-sg13g2 not found under PDK_ROOT={tmp_path}")


def test_conftest_sets_no_default():
    tests = Path(__file__).resolve().parent
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    environment["PYTHONPATH"] = str(tests.parent)
    code = "import os, conftest; print(os.environ.get('PDK_ROOT'))"
    result = subprocess.run([sys.executable, "-c", code], cwd=tests, env=environment,
                            capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "None"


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
