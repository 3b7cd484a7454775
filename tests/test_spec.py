import math
import tomllib
from pathlib import Path

import pytest

from knurl import spec as cml_spec
from knurl.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "knurl.limits.toml"
CONFIG = ROOT / "signoff" / "knurl.toml"


@pytest.fixture
def data():
    return tomllib.loads(cml_spec.SPEC.read_text())


def place(data, path, value):
    *parents, key = path
    table = data
    for step in parents:
        table = table[step]
    table[key] = value


def drop(data, path):
    *parents, key = path
    table = data
    for step in parents:
        table = table[step]
    del table[key]


def test_spec_loads():
    spec = cml_spec.load()
    assert spec.i0_ua == 150.0
    assert spec.target_swing_mv == 300.0
    assert set(spec.symmetry_rails) == {"VDD", "VSS", "VBN"}
    assert "cml_latch" in spec.least
    assert spec.corner("slow_rppd_bcs").res == "bcs"


def test_unknown_corner_name():
    with pytest.raises(SpecError, match="fast_1p32V_m40C"):
        cml_spec.load().corner("fast_1p32V_m40C")


def test_corners_equal_locked_limits():
    limits = tomllib.loads(LIMITS.read_text())["corner"]
    locked = [(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "typ"))
              for entry in limits]
    ours = [(corner.name, corner.process, corner.vdd, corner.temp, corner.res) for corner in cml_spec.load().corners]
    assert ours == locked


# signoff row of each DC bench, by its name without the cell's prefix -> least value key
ROW_LEAST = {"tail_vds": "tail_vds_v", "tail_current": "tail_current_ua", "swing": "swing_mv",
             "buffer_tail_vds": "buffer_tail_vds_v", "buffer_current": "buffer_current_ua", "lc_shift": "lc_shift_mv"}


@pytest.mark.parametrize("cell, prefix", [("cml_latch", "latch"), ("cml_dff", "dff")])
def test_least_values_equal_signoff_rows(cell, prefix):
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    least = cml_spec.load().least[cell]
    for row, key in ROW_LEAST.items():
        entry = rows[f"{prefix}_{row}"]
        assert entry["min"] == least[key], row
        assert "max" not in entry and entry["cell"] == cell


@pytest.mark.parametrize("cell", ["cml_latch", "cml_dff"])
def test_buffer_least_current_is_the_latch_share(data, cell):
    least = cml_spec.load().least[cell]
    share = least["tail_current_ua"] / data["bias"]["i0_ua"]
    buffer = data["bias"]["buffer_share"] * data["bias"]["i0_ua"]
    assert least["buffer_current_ua"] == pytest.approx(share * buffer)
    assert least["buffer_tail_vds_v"] == least["tail_vds_v"]


# value just inside and just outside each range
RANGES = [
    (("bias", "i0_ua"), 0.0, False),
    (("bias", "i0_ua"), 1e-9, True),
    (("bias", "i0_ua"), 1000.0, True),
    (("bias", "i0_ua"), 1000.0001, False),
    (("bias", "target_swing_mv"), 0.0, False),
    (("bias", "target_swing_mv"), 1e-9, True),
    (("bias", "target_swing_mv"), 600.0, True),
    (("bias", "target_swing_mv"), 600.0001, False),
    (("level_shift_mv", "LC"), -0.0001, False),
    (("level_shift_mv", "LC"), 0.0, True),
    (("level_shift_mv", "LC"), 600.0, True),
    (("level_shift_mv", "LC"), 600.0001, False),
    (("level_shift_mv", "L2"), 600.0001, False),
    (("symmetry", "tolerance_pct"), 0.0, False),
    (("symmetry", "tolerance_pct"), 1e-9, True),
    (("symmetry", "tolerance_pct"), 100.0, True),
    (("symmetry", "tolerance_pct"), 100.0001, False),
    (("least", "cml_latch", "swing_mv"), 0.0, False),
    (("least", "cml_latch", "swing_mv"), 1e-9, True),
    (("least", "cml_latch", "tail_vds_v"), -0.15, False),
    (("least", "cml_latch", "tail_current_ua"), 0.0, False),
    (("least", "cml_dff", "buffer_tail_vds_v"), 0.0, False),
    (("least", "cml_dff", "buffer_current_ua"), 1e-9, True),
    (("least", "cml_latch", "lc_shift_mv"), 0.0, False),
    (("least", "cml_latch", "lc_shift_mv"), 1e-9, True),
    (("corner", 0, "vdd"), 0.4999, False),
    (("corner", 0, "vdd"), 0.5, True),
    (("corner", 0, "vdd"), 1.5, True),
    (("corner", 0, "vdd"), 1.5001, False),
    (("corner", 1, "temp"), -55.0001, False),
    (("corner", 1, "temp"), -55, True),
    (("corner", 1, "temp"), 175, True),
    (("corner", 1, "temp"), 175.0001, False),
    (("dc_case", 0, "vdd"), 1.5001, False),
    (("dc_case", 0, "temp"), 175.0001, False),
    (("toggle", "design_ghz"), 0.0, False),
    (("toggle", "design_ghz"), 1e-9, True),
    (("toggle", "resolution_ghz"), 10.0, True),
    (("toggle", "resolution_ghz"), 10.0001, False),
    (("toggle", "settle_cycles"), 0, False),
    (("toggle", "settle_cycles"), 1, True),
    (("toggle", "measure_cycles"), 3, False),
    (("toggle", "measure_cycles"), 4, True),
    (("toggle", "measure_cycles"), 4.0, False),
]


@pytest.mark.parametrize("path, value, valid", RANGES,
                         ids=[f"{'.'.join(map(str, path))}={value}" for path, value, _ in RANGES])
def test_range_edges(data, path, value, valid):
    place(data, path, value)
    if valid:
        cml_spec.parse(data)
    else:
        with pytest.raises(SpecError, match=str(path[-1])):
            cml_spec.parse(data)


def test_toggle_table_read(data):
    toggle = cml_spec.parse(data).toggle
    assert toggle["design_ghz"] == 2.0
    assert toggle["grid_ghz"][0] < toggle["design_ghz"] < toggle["grid_ghz"][-1]


def test_toggle_table_may_be_absent(data):
    del data["toggle"]
    assert cml_spec.parse(data).toggle is None


@pytest.mark.parametrize("grid", [[2.0], [1.0, 1.0], [2.0, 1.0], [0.0, 1.0], [1.0, "2"], "1, 2"])
def test_toggle_grid_garbled(data, grid):
    data["toggle"]["grid_ghz"] = grid
    with pytest.raises(SpecError, match="grid_ghz"):
        cml_spec.parse(data)


def test_toggle_unknown_key(data):
    data["toggle"]["steps"] = 7
    with pytest.raises(SpecError, match="steps"):
        cml_spec.parse(data)


@pytest.mark.parametrize("table", ["bias", "level_shift_mv", "symmetry", "least", "corner"])
def test_missing_table(data, table):
    del data[table]
    with pytest.raises(SpecError):
        cml_spec.parse(data)


def test_no_dc_cases_is_allowed(data):
    del data["dc_case"]
    assert cml_spec.parse(data).dc_cases == ()


@pytest.mark.parametrize("path", [("bias", "i0_ua"), ("bias", "target_swing_mv"), ("level_shift_mv", "L1"),
                                  ("level_shift_mv", "LC"), ("symmetry", "tolerance_pct"), ("symmetry", "rails"),
                                  ("corner", 0, "name"), ("corner", 0, "process"), ("corner", 0, "vdd"),
                                  ("corner", 1, "temp"), ("corner", 1, "res"), ("dc_case", 0, "res")],
                         ids=lambda path: ".".join(map(str, path)))
def test_missing_key(data, path):
    drop(data, path)
    with pytest.raises(SpecError):
        cml_spec.parse(data)


@pytest.mark.parametrize("path, value", [
    (("bias", "i0_ua"), "100"),
    (("bias", "i0_ua"), True),
    (("bias", "i0_ua"), math.nan),
    (("bias", "target_swing_mv"), math.inf),
    (("level_shift_mv", "LC"), "160 mV"),
    (("symmetry", "tolerance_pct"), [5.0]),
    (("symmetry", "rails"), []),
    (("symmetry", "rails"), "VDD"),
    (("symmetry", "rails"), ["VDD", 3]),
    (("least", "cml_latch", "swing_mv"), "250"),
    (("least", "cml_latch"), 250.0),
    (("corner", 0, "vdd"), "1.2"),
    (("corner", 0, "temp"), "hot"),
    (("corner", 0, "name"), 25),
    (("corner", 0), "typ_1p20V_25C"),
], ids=lambda item: repr(item) if not isinstance(item, tuple) else ".".join(map(str, item)))
def test_garbled_value(data, path, value):
    place(data, path, value)
    with pytest.raises(SpecError):
        cml_spec.parse(data)


@pytest.mark.parametrize("path, value", [(("level_shift_mv", "L3"), 100.0), (("least", "cml_latch", "gain_db"), 6.0)],
                         ids=["level-shift", "least"])
def test_unknown_key(data, path, value):
    place(data, path, value)
    with pytest.raises(SpecError, match=str(path[-1])):
        cml_spec.parse(data)


@pytest.mark.parametrize("path, value", [(("corner", 0, "process"), "typical"), (("corner", 1, "process"), "SS"),
                                         (("corner", 0, "res"), "tt"), (("dc_case", 0, "res"), "nominal")],
                         ids=["process", "process-case", "res", "res-case"])
def test_unknown_corner_names(data, path, value):
    place(data, path, value)
    with pytest.raises(SpecError, match=value):
        cml_spec.parse(data)


def test_repeated_corner_name(data):
    data["corner"][1]["name"] = data["corner"][0]["name"]
    with pytest.raises(SpecError, match="repeat"):
        cml_spec.parse(data)


def test_dc_case_repeats_corner_name(data):
    data["dc_case"][0]["name"] = data["corner"][1]["name"]
    with pytest.raises(SpecError, match="repeat"):
        cml_spec.parse(data)


def test_empty_corner_list(data):
    data["corner"] = []
    with pytest.raises(SpecError, match="corner"):
        cml_spec.parse(data)


def test_garbled_file():
    with pytest.raises(SpecError, match="spec_garbled.toml"):
        cml_spec.load(CASES / "spec_garbled.toml")


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="absent.toml"):
        cml_spec.load(tmp_path / "absent.toml")
