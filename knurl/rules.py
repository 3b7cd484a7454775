import json
import math
from pathlib import Path

from knurl import ngspice

KIT = "ihp-sg13g2"
DECK_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    pass


def rule_file(kit=KIT, pdk_root=None):
    if pdk_root is None:
        try:
            pdk_root = ngspice.pdk_root()
        except ngspice.SpiceError as error:
            raise RuleError(str(error)) from None
    path = Path(pdk_root) / kit / DECK_VALUES
    if not path.is_file():
        raise RuleError(f"rule values not found for kit {kit}: {path}")
    return path


class Rules:
    def __init__(self, values, source):
        self.values = values
        self.source = source

    def __getitem__(self, name):
        if name not in self.values:
            raise RuleError(f"rule {name} missing from {self.source}")
        value = self.values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"rule {name} in {self.source} is not a number: {value!r}")
        return float(value)

    def __contains__(self, name):
        return name in self.values


def load(path=None, kit=KIT):
    path = Path(path) if path else rule_file(kit)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read rule values {path}: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"rule values {path} are not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"rule values {path} have no drc_rules table")
    return Rules(data["drc_rules"], path)
