import copy
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "knurl.toml"
LEVEL_VDD = re.compile(r"^\s*vdd\s*(?:([-+])\s*([0-9]*\.?[0-9]+))?\s*$")
LEVEL_NUMBER = re.compile(r"^\s*([-+]?)\s*([0-9]*\.?[0-9]+)\s*$")


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class CellSetup:
    name: str
    ports: tuple
    levels: dict
    fixture: str
    start: dict


def level(text, vdd):
    """A level as signoff's configuration writes it: a number, vdd, or vdd plus or minus a number."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    if not isinstance(text, str):
        raise ConfigError(f"level {text!r} is neither a number nor an expression of vdd")
    match = LEVEL_VDD.match(text)
    if match:
        offset = float(match.group(2)) if match.group(2) else 0.0
        return vdd - offset if match.group(1) == "-" else vdd + offset
    match = LEVEL_NUMBER.match(text)
    if match:
        value = float(match.group(2))
        return -value if match.group(1) == "-" else value
    raise ConfigError(f"level {text!r} is not of the form 'vdd', 'vdd - X' or a number")


def load(path=CONFIG):
    path = Path(path)
    try:
        return copy.deepcopy(cml_spec.parsed(path.read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"cannot read {path}: {error}") from None


def cell(name, data=None):
    data = load() if data is None else data
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == name]
    if len(entries) != 1:
        raise ConfigError(f"signoff configuration has {len(entries)} [[cell]] entries named {name}")
    entry = entries[0]
    ports = entry.get("ports")
    if not isinstance(ports, str) or not ports.split():
        raise ConfigError(f"cell {name} has no ports")
    levels = entry.get("levels")
    if not isinstance(levels, dict) or not levels:
        raise ConfigError(f"cell {name} has no levels")
    for pin, pair in levels.items():
        if not isinstance(pair, list) or len(pair) != 2:
            raise ConfigError(f"cell {name} level of {pin} is not a pair: {pair!r}")
    return CellSetup(name=name, ports=tuple(ports.split()), levels=levels, fixture=entry.get("fixture", ""),
                     start=entry.get("start", {}))


def includes(data=None):
    data = load() if data is None else data
    paths = [ROOT / item for item in data.get("spice", {}).get("include", [])]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ConfigError(f"spice includes missing: {' '.join(missing)}")
    return paths


def waveform(data=None):
    data = load() if data is None else data
    points = data.get("models", {}).get("waveform")
    if points is None:
        raise ConfigError("signoff configuration has no [models] waveform")
    if not isinstance(points, list) or not all(isinstance(point, list) and len(point) == 2 for point in points):
        raise ConfigError("[models] waveform is not a list of [time, share] pairs")
    return [(float(time), float(share)) for time, share in points]


def pending_rows(path, prefix):
    """Keys of the pending rows that start with prefix; every such row must give a reason."""
    if path is None:
        return set()
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"no pending list {path}")
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            if len(words) < 2:
                raise ConfigError(f"pending row {words[0]} has no reason")
            keys.add(words[0])
    return keys
