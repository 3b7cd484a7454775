import pytest

from characterisation import CELL, OPAQUE, SLOW, TRANSPARENT, TYPICAL, result, save, toggle
from knurl import datasheet
from knurl.datasheet import DatasheetError

COLUMNS = ["corner", "swing", "current", "data", "clock", "constraints", "rate", "energy"]


@pytest.fixture
def runs():
    return {"char": {TYPICAL: result(TYPICAL), SLOW: result(SLOW)},
            "toggle": {TYPICAL: toggle(TYPICAL), SLOW: toggle(SLOW, rate=1.3671875, energy=None)}}


def write(tmp_path, runs, name="datasheet.md"):
    for kind, corners in runs.items():
        for corner, data in corners.items():
            save(tmp_path / kind, data, corner)
    out = tmp_path / "doc" / name
    datasheet.write([CELL], tmp_path / "char", tmp_path / "toggle", out)
    return out.read_text()


def rows(text):
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] in (TYPICAL, SLOW) and len(cells) == len(COLUMNS):
            found[cells[0]] = dict(zip(COLUMNS, cells))
    return found


def point(arc):
    return arc["slews_ns"].index(datasheet.SLEW_NS), arc["loads_pf"].index(datasheet.LOAD_PF)


def data_arc(data):
    return data["arcs"][0]


def clock_arc(data):
    return data["arcs"][2]


# table row

def test_rows_in_corner_order(tmp_path, runs):
    text = write(tmp_path, runs)
    lines = [line for line in text.splitlines() if line.startswith(f"| {TYPICAL} ") or line.startswith(f"| {SLOW} ")]
    assert [line.split("|")[1].strip() for line in lines] == [TYPICAL, SLOW]


@pytest.mark.parametrize("first, second", [(293.0, 281.0), (281.0, 293.0)])
def test_swing_least_transparent(tmp_path, runs, first, second):
    swing = runs["char"][TYPICAL]["static"]["swing_mv"]
    swing[TRANSPARENT[0]], swing[TRANSPARENT[1]] = first, second
    swing[OPAQUE[0]] = 150.0
    assert rows(write(tmp_path, runs))[TYPICAL]["swing"] == "281"


@pytest.mark.parametrize("first, second", [(97.0, 104.0), (104.0, 97.0)])
def test_current_largest_transparent(tmp_path, runs, first, second):
    current = runs["char"][TYPICAL]["static"]["cell_current_ua"]
    current[TRANSPARENT[0]], current[TRANSPARENT[1]] = first, second
    current[OPAQUE[1]] = 180.0
    assert rows(write(tmp_path, runs))[TYPICAL]["current"] == "104"


def test_corners_kept_apart(tmp_path, runs):
    static = runs["char"][SLOW]["static"]
    static["swing_mv"][TRANSPARENT[1]] = 262.0
    static["cell_current_ua"][TRANSPARENT[0]] = 88.0
    static["cell_current_ua"][TRANSPARENT[1]] = 91.0
    found = rows(write(tmp_path, runs))
    assert (found[TYPICAL]["swing"], found[TYPICAL]["current"]) == ("281", "104")
    assert (found[SLOW]["swing"], found[SLOW]["current"]) == ("262", "91")


def test_delay_at_quoted_point(tmp_path, runs):
    data = runs["char"][TYPICAL]
    for arc, rise, fall in ((data_arc(data), 0.0731, 0.0812), (clock_arc(data), 0.0947, 0.1053)):
        row, column = point(arc)
        arc["cell_rise"][row][column] = rise
        arc["cell_fall"][row][column] = fall
    found = rows(write(tmp_path, runs))[TYPICAL]
    assert found["data"] == "73.1 / 81.2"
    assert found["clock"] == "94.7 / 105"


def test_delay_point_found_off_middle(tmp_path, runs):
    arc = data_arc(runs["char"][TYPICAL])
    arc["slews_ns"] = [0.06, datasheet.SLEW_NS, 0.22, 0.3, 0.4]
    arc["loads_pf"] = [0.001, 0.006, 0.01, datasheet.LOAD_PF]
    arc["cell_rise"][1][3] = 0.0555
    arc["cell_fall"][1][3] = 0.0666
    assert rows(write(tmp_path, runs))[TYPICAL]["data"] == "55.5 / 66.6"


@pytest.mark.parametrize("rising, falling", [(0.013, 0.0098), (0.0098, 0.013)])
def test_setup_hold_larger_search(tmp_path, runs, rising, falling):
    for entry in runs["char"][TYPICAL]["constraints"]:
        position = entry["slews_ns"].index(datasheet.SLEW_NS)
        if entry["kind"] == "setup":
            entry["values_ns"][position] = rising if entry["data_rises"] else falling
        else:
            entry["values_ns"][position] = -falling if entry["data_rises"] else -rising
    assert rows(write(tmp_path, runs))[TYPICAL]["constraints"] == "13 / -9.8"


def test_toggle_rate_and_energy(tmp_path, runs):
    found = rows(write(tmp_path, runs))
    assert (found[TYPICAL]["rate"], found[TYPICAL]["energy"]) == ("1.8", "111")
    assert (found[SLOW]["rate"], found[SLOW]["energy"]) == ("1.37", "not run")


def test_quoted_point_in_text(tmp_path, runs):
    text = write(tmp_path, runs)
    assert f"input slew of {datasheet.SLEW_NS * 1e3:g} ps" in text
    assert f"load of {datasheet.LOAD_PF * 1e3:g} fF" in text
    assert "at 2 GHz (fJ)" in text


def test_pin_capacitance_and_class(tmp_path, runs):
    runs["char"][SLOW]["capacitance_pf"]["CK"]["mean"] = 0.0291
    text = write(tmp_path, runs)
    assert "| D | L1 | 15.8 | 15.8 |" in text
    assert "| CK | LC | 27 | 29.1 |" in text
    assert "| VBN | bias | 141 | 141 |" in text


# bad input

def test_missing_toggle(tmp_path, runs):
    del runs["toggle"][SLOW]
    with pytest.raises(DatasheetError, match="no result"):
        write(tmp_path, runs)


def test_missing_characterisation(tmp_path, runs):
    del runs["char"][TYPICAL]
    with pytest.raises(DatasheetError, match="no result"):
        write(tmp_path, runs)


@pytest.mark.parametrize("key, value", [("slews_ns", [0.02, 0.06, 0.1, 0.22, 0.4]),
                                        ("loads_pf", [0.001, 0.006, 0.015, 0.035])])
def test_missing_point_in_arc(tmp_path, runs, key, value):
    clock_arc(runs["char"][SLOW])[key] = value
    with pytest.raises(DatasheetError, match="no point"):
        write(tmp_path, runs)


def test_missing_point_in_constraint(tmp_path, runs):
    runs["char"][TYPICAL]["constraints"][1]["slews_ns"] = [0.02, 0.06, 0.1, 0.22, 0.4]
    with pytest.raises(DatasheetError):
        write(tmp_path, runs)


@pytest.mark.parametrize("kind", ["char", "toggle"])
def test_garbled_json(tmp_path, runs, kind):
    path = tmp_path / kind / CELL / f"{SLOW}.json"
    del runs[kind][SLOW]
    path.parent.mkdir(parents=True)
    path.write_text('{"rate_ghz": 1.8,')
    with pytest.raises(DatasheetError, match="not JSON"):
        write(tmp_path, runs)


def test_deterministic(tmp_path, runs):
    first = write(tmp_path, runs, "first.md")
    second = write(tmp_path, runs, "second.md")
    assert first == second
