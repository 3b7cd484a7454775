import copy
import json
from pathlib import Path

import pytest

from characterisation import CELL, OPAQUE, SLOW, TRANSPARENT, TYPICAL, result, save, toggle
from knurl import datasheet
from knurl.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ["corner", "swing", "current", "data", "clock", "constraints", "rate", "energy"]
DFF = "cml_dff"
DFF_COLUMNS = ["corner", "swing", "current", "clock", "constraints", "rate", "energy"]
KIT = "sg13g2_dfrbp_1"
KIT_COLUMNS = ["corner", "rate", "energy", "divides"]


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


def section(text, cell):
    lines = text.splitlines()
    first = lines.index(f"## {cell}")
    rest = [index for index, line in enumerate(lines) if line.startswith("## ") and index > first]
    return lines[first:rest[0] if rest else len(lines)]


def rows(text, cell=CELL, columns=COLUMNS):
    found = {}
    for line in section(text, cell):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] in (TYPICAL, SLOW) and len(cells) == len(columns):
            found[cells[0]] = dict(zip(columns, cells))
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


# flip-flop and kit flip-flop

def case(name, corner):
    data = json.loads((CASES / name).read_text())
    data["corner"] = corner
    return data


@pytest.fixture
def library():
    dff = {TYPICAL: case("datasheet_cml_dff_char.json", TYPICAL), SLOW: case("datasheet_cml_dff_char.json", SLOW)}
    dff[SLOW]["static"]["swing_mv"]["CK&D&IQ"] = 268.0
    dff_toggle = {TYPICAL: case("datasheet_cml_dff_toggle.json", TYPICAL),
                  SLOW: case("datasheet_cml_dff_toggle.json", SLOW)}
    dff_toggle[SLOW]["rate_ghz"] = 2.1875
    kit = {TYPICAL: case("datasheet_sg13g2_dfrbp_1_toggle.json", TYPICAL),
           SLOW: case("datasheet_sg13g2_dfrbp_1_toggle.json", SLOW)}
    kit[SLOW].update(rate_ghz=1.953125, energy_fj_at_design=40.5, passes_at_design=False)
    return {("char", CELL): {TYPICAL: result(TYPICAL), SLOW: result(SLOW)},
            ("toggle", CELL): {TYPICAL: toggle(TYPICAL), SLOW: toggle(SLOW, rate=1.3671875, energy=None)},
            ("char", DFF): dff, ("toggle", DFF): dff_toggle, ("toggle", KIT): kit}


def write_library(tmp_path, library, cells=(CELL, DFF, KIT), name="datasheet.md"):
    for (kind, cell), corners in library.items():
        for corner, data in corners.items():
            path = tmp_path / kind / cell / f"{corner}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1))
    out = tmp_path / "doc" / name
    datasheet.write(list(cells), tmp_path / "char", tmp_path / "toggle", out)
    return out.read_text()


def test_generator_named(tmp_path, library):
    first = write_library(tmp_path, library).splitlines()[0]
    assert "generated by knurl/datasheet.py" in first
    assert f"python3 -m knurl.datasheet {CELL} {DFF} {KIT}" in first


def test_flip_flop_row(tmp_path, library):
    found = rows(write_library(tmp_path, library), DFF, DFF_COLUMNS)
    assert found[TYPICAL] == {"corner": TYPICAL, "swing": "279", "current": "207", "clock": "123 / 136",
                              "constraints": "21.1 / -4.2", "rate": "2.48", "energy": "104"}
    assert (found[SLOW]["swing"], found[SLOW]["rate"]) == ("268", "2.19")


def test_flip_flop_has_no_data_arc_column(tmp_path, library):
    lines = section(write_library(tmp_path, library), DFF)
    assert any("tail current of both latches (uA)" in line for line in lines)
    assert not any("D to Q" in line for line in lines)
    text = " ".join(lines)
    assert "one flip-flop with Q_N wired to D" in text and "every static state" in text


def test_latch_text_keeps_two_latches(tmp_path, library):
    text = " ".join(section(write_library(tmp_path, library), CELL))
    assert "two latches, the slave's Q_N wired to the master's D" in text
    assert "D to Q (ps), rise / fall" in text


@pytest.mark.parametrize("first, second", [(276.0, 284.0), (284.0, 276.0)])
def test_flip_flop_swing_least_of_every_state(tmp_path, library, first, second):
    swing = library[("char", DFF)][TYPICAL]["static"]["swing_mv"]
    swing["CK&D&IQ"], swing["!CK&!D&IQ"] = first, second
    assert rows(write_library(tmp_path, library), DFF, DFF_COLUMNS)[TYPICAL]["swing"] == "276"


@pytest.mark.parametrize("first, second", [(212.0, 209.0), (209.0, 212.0)])
def test_flip_flop_current_largest_of_every_state(tmp_path, library, first, second):
    current = library[("char", DFF)][TYPICAL]["static"]["cell_current_ua"]
    current["CK&!D&!IQ"], current["!CK&D&!IQ"] = first, second
    assert rows(write_library(tmp_path, library), DFF, DFF_COLUMNS)[TYPICAL]["current"] == "212"


def test_flip_flop_with_data_arc(tmp_path, library):
    data = library[("char", DFF)][SLOW]
    data["arcs"].append(dict(copy.deepcopy(data["arcs"][0]), related="D", type="combinational",
                             sense="positive_unate"))
    with pytest.raises(DatasheetError, match="combinational arc"):
        write_library(tmp_path, library)


def test_flip_flop_without_clock_arc(tmp_path, library):
    data = library[("char", DFF)][TYPICAL]
    data["arcs"] = [arc for arc in data["arcs"] if arc["pin"] != "Q"]
    with pytest.raises(DatasheetError, match="no rising_edge arc to Q"):
        write_library(tmp_path, library)


def test_flip_flop_missing_characterisation(tmp_path, library):
    del library[("char", DFF)][SLOW]
    with pytest.raises(DatasheetError, match="no result"):
        write_library(tmp_path, library)


def test_flip_flop_without_static(tmp_path, library):
    del library[("char", DFF)][TYPICAL]["static"]
    with pytest.raises(DatasheetError, match="lacks 'static'"):
        write_library(tmp_path, library)


def test_kit_rows(tmp_path, library):
    found = rows(write_library(tmp_path, library), KIT, KIT_COLUMNS)
    assert found[TYPICAL] == {"corner": TYPICAL, "rate": "3.25", "energy": "55.8", "divides": "yes"}
    assert found[SLOW] == {"corner": SLOW, "rate": "1.95", "energy": "40.5", "divides": "no"}


def test_kit_clock_stated(tmp_path, library):
    text = " ".join(section(write_library(tmp_path, library), KIT))
    assert "rail to rail (0 V to VDD) with a 20-80% slew of 20 ps" in text
    assert "within 10% of VDD of each rail" in text
    assert f"`python3 -m knurl.kitflop`, build/toggle/{KIT}/CORNER.json" in text


def test_kit_beside_the_cml_cells(tmp_path, library):
    lines = section(write_library(tmp_path, library, (KIT, CELL, DFF)), KIT)
    table = {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")]
             for line in lines if line.startswith("| cml_") or line.startswith(f"| {KIT} ")}
    assert table[CELL][3:] == ["1.8", "1.37", "111", "not run"]
    assert table[DFF][3:] == ["2.48", "2.19", "104", "104"]
    assert table[KIT][2:] == ["rail to rail, 20 ps", "3.25", "1.95", "55.8", "40.5"]


def test_kit_alone(tmp_path, library):
    text = write_library(tmp_path, library, (KIT,))
    assert rows(text, KIT, KIT_COLUMNS)[TYPICAL]["rate"] == "3.25"
    assert "## cml_latch" not in text


@pytest.mark.parametrize("kind, cell", [("toggle", KIT), ("toggle", DFF), ("char", DFF)])
def test_library_garbled_json(tmp_path, library, kind, cell):
    path = tmp_path / kind / cell / f"{TYPICAL}.json"
    del library[(kind, cell)][TYPICAL]
    path.parent.mkdir(parents=True)
    path.write_text('{"rate_ghz": 3.25,')
    with pytest.raises(DatasheetError, match="not JSON"):
        write_library(tmp_path, library)


def test_kit_missing(tmp_path, library):
    del library[("toggle", KIT)][SLOW]
    with pytest.raises(DatasheetError, match="no result"):
        write_library(tmp_path, library)


@pytest.mark.parametrize("key", ["rate_ghz", "passes_at_design", "clock_slew_ps"])
def test_kit_key_missing(tmp_path, library, key):
    del library[("toggle", KIT)][TYPICAL][key]
    with pytest.raises(DatasheetError, match=key):
        write_library(tmp_path, library)


def test_kit_slews_differ(tmp_path, library):
    library[("toggle", KIT)][SLOW]["clock_slew_ps"] = 30.0
    with pytest.raises(DatasheetError, match="differ in clock slew"):
        write_library(tmp_path, library)


@pytest.mark.parametrize("cell", [KIT, DFF])
def test_energy_at_other_frequency(tmp_path, library, cell):
    library[("toggle", cell)][SLOW]["design_ghz"] = 2.4
    with pytest.raises(DatasheetError, match="not at 2 GHz"):
        write_library(tmp_path, library)


def test_cell_named_twice(tmp_path, library):
    with pytest.raises(DatasheetError, match="named twice"):
        write_library(tmp_path, library, (CELL, DFF, CELL))


def test_library_deterministic(tmp_path, library):
    assert write_library(tmp_path, library, name="first.md") == write_library(tmp_path, library, name="second.md")


@pytest.mark.parametrize("cell, edge", [(CELL, "falling"), (DFF, "rising")])
def test_constraint_edge_named(tmp_path, library, cell, edge):
    text = " ".join(section(write_library(tmp_path, library), cell))
    assert f"setup and hold against the {edge} edge of CK" in text
