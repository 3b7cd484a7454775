import copy
import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "cml.toml"
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
RESISTOR_CORNERS = {"typ", "bcs", "wcs"}
LEAST_KEYS = {"swing_mv", "swing_bcs_mv", "tail_vds_v", "tail_current_ua", "buffer_tail_vds_v",
              "buffer_current_ua", "lc_shift_mv"}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str


@dataclass(frozen=True)
class Spec:
    i0_ua: float
    target_swing_mv: float
    level_shift_mv: dict
    symmetry_pct: float
    symmetry_rails: tuple
    least: dict
    corners: tuple
    dc_cases: tuple
    toggle: dict = None
    dynamic_least_mv: float = None

    def corner(self, name):
        for corner in self.corners + self.dc_cases:
            if corner.name == name:
                return corner
        raise SpecError(f"no corner or DC case named {name}")


def number(table, key, where, low=None, high=None, low_open=False):
    if key not in table:
        raise SpecError(f"{where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}.{key} is not a number: {value!r}")
    if low is not None and (value <= low if low_open else value < low):
        raise SpecError(f"{where}.{key} = {value} is below its range ({'above' if low_open else 'at least'} {low})")
    if high is not None and value > high:
        raise SpecError(f"{where}.{key} = {value} is above its range (at most {high})")
    return float(value)


def section(data, key, where="spec"):
    value = data.get(key)
    if not isinstance(value, dict):
        raise SpecError(f"{where}.{key} is missing or not a table")
    return value


def corner_entry(entry, where):
    if not isinstance(entry, dict):
        raise SpecError(f"{where} is not a table")
    for key in ("name", "process", "res"):
        if not isinstance(entry.get(key), str):
            raise SpecError(f"{where}.{key} is missing or not text")
    if entry["process"] not in PROCESSES:
        raise SpecError(f"{where}.process {entry['process']!r} is not one of {sorted(PROCESSES)}")
    if entry["res"] not in RESISTOR_CORNERS:
        raise SpecError(f"{where}.res {entry['res']!r} is not one of {sorted(RESISTOR_CORNERS)}")
    return Corner(name=entry["name"], process=entry["process"], vdd=number(entry, "vdd", where, 0.5, 1.5),
                  temp=number(entry, "temp", where, -55, 175), res=entry["res"])


TOGGLE_NUMBERS = {"design_ghz": (0, 100), "resolution_ghz": (0, 10), "clock_edge_ps": (0, 1000)}
TOGGLE_COUNTS = {"settle_cycles": (1, 1000), "measure_cycles": (4, 1000)}


def toggle_table(data):
    """Frequency search of the divide-by-2 benches: grid, design frequency, resolution, cycles."""
    if "toggle" not in data:
        return None
    table = section(data, "toggle")
    unknown = set(table) - set(TOGGLE_NUMBERS) - set(TOGGLE_COUNTS) - {"grid_ghz"}
    if unknown:
        raise SpecError(f"toggle has unknown keys {sorted(unknown)}")
    result = {key: number(table, key, "toggle", low, high, low_open=True) for key, (low, high) in TOGGLE_NUMBERS.items()}
    for key, (low, high) in TOGGLE_COUNTS.items():
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise SpecError(f"toggle.{key} must be a whole number from {low} to {high}, found {value!r}")
        result[key] = value
    grid = table.get("grid_ghz")
    if (not isinstance(grid, list) or len(grid) < 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in grid)
            or any(second <= first for first, second in zip(grid, grid[1:]))):
        raise SpecError("toggle.grid_ghz must be two or more rising frequencies above zero")
    result["grid_ghz"] = [float(value) for value in grid]
    return result


def parse(data):
    bias = section(data, "bias")
    i0 = number(bias, "i0_ua", "bias", 0, 1000, low_open=True)
    swing = number(bias, "target_swing_mv", "bias", 0, 600, low_open=True)

    shifts = section(data, "level_shift_mv")
    if set(shifts) - {"L1", "L2", "LC"} or "L1" not in shifts or "LC" not in shifts:
        raise SpecError(f"level_shift_mv must name L1, LC and optionally L2, found {sorted(shifts)}")
    level_shift = {key: number(shifts, key, "level_shift_mv", 0, 600) for key in shifts}

    symmetry = section(data, "symmetry")
    tolerance = number(symmetry, "tolerance_pct", "symmetry", 0, 100, low_open=True)
    rails = symmetry.get("rails")
    if not isinstance(rails, list) or not rails or not all(isinstance(rail, str) for rail in rails):
        raise SpecError("symmetry.rails must be a list of net names")

    least = {}
    for cell, values in section(data, "least").items():
        where = f"least.{cell}"
        if not isinstance(values, dict):
            raise SpecError(f"{where} is not a table")
        unknown = set(values) - LEAST_KEYS
        if unknown:
            raise SpecError(f"{where} has unknown keys {sorted(unknown)}")
        least[cell] = {key: number(values, key, where, 0, low_open=True) for key in values}

    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise SpecError("spec has no [[corner]] entries")
    corners = tuple(corner_entry(entry, f"corner[{index}]") for index, entry in enumerate(corners))
    cases = tuple(corner_entry(entry, f"dc_case[{index}]") for index, entry in enumerate(data.get("dc_case", [])))
    names = [corner.name for corner in corners + cases]
    if len(names) != len(set(names)):
        raise SpecError(f"corner names repeat: {names}")
    dynamic = data.get("sizing", {}).get("dynamic", {})
    dynamic_least = (number(dynamic, "least_swing_mv", "sizing.dynamic", 0, 600, low_open=True)
                     if "least_swing_mv" in dynamic else None)
    return Spec(i0_ua=i0, target_swing_mv=swing, level_shift_mv=level_shift, symmetry_pct=tolerance,
                symmetry_rails=tuple(rails), least=least, corners=corners, dc_cases=cases, toggle=toggle_table(data),
                dynamic_least_mv=dynamic_least)


@functools.lru_cache(maxsize=16)
def parsed(text):
    """TOML text as a table, each text parsed once. Callers take a deep copy, at a tenth of the cost of a parse."""
    return tomllib.loads(text)


def load(path=SPEC):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"cannot read {path}: {error}") from None
    try:
        data = copy.deepcopy(parsed(text))
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not valid TOML: {error}") from None
    return parse(data)
