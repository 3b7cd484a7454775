import copy
import dataclasses
import json
from pathlib import Path

import gdstk
import pytest

from characterisation import CELL, OPAQUE, SLOW, TRANSPARENT, TYPICAL, result, save, toggle
from knurl import characterise, config, datasheet, dcbench
from knurl import spec as cml_spec
from knurl.datasheet import DatasheetError
from knurl.template import HEIGHT

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ["corner", "swing", "current", "data", "clock", "constraints", "rate", "energy"]
DFF = "cml_dff"
DFF_COLUMNS = ["corner", "swing", "current", "clock", "constraints", "rate", "energy"]
KIT = "sg13g2_dfrbp_1"
KIT_COLUMNS = ["corner", "rate", "energy", "divides"]
DC_COLUMNS = ["corner", "buffer", "tail", "supply", "share"]
DFF_DC_COLUMNS = ["corner", "buffer", "master", "slave", "supply", "share"]
AND = "cml_dffand"
AND_COLUMNS = ["corner", "swing", "current", "clock", "constraints", "rate_a", "rate_b", "energy_a", "energy_b"]
SIZE_COLUMNS = ["cell", "width", "height", "area", "ratio", "source"]

# drawn widths of the fixture cells (50 and 87 sites), not multiples of the kit flip-flop's 13.92 um
WIDTH_UM = {CELL: 24.0, DFF: 41.76, AND: 144.96}

# DC bench currents whose buffer share is far from a half, so that a swapped share shows
DC_FIGURES = {
    CELL: {TYPICAL: {"tail_ua": 100.0, "buffer_ua": 150.0, "cell_ua": 250.0},
           SLOW: {"tail_ua": 120.0, "buffer_ua": 140.0, "cell_ua": 261.0}},
    DFF: {TYPICAL: {"tail_master_ua": 150.0, "tail_slave_ua": 140.0, "buffer_ua": 144.0, "cell_ua": 435.0},
          SLOW: {"tail_master_ua": 146.0, "tail_slave_ua": 147.0, "buffer_ua": 145.0, "cell_ua": 438.0}},
    AND: {TYPICAL: {"tail_master_ua": 152.0, "tail_slave_ua": 141.0, "buffer_ua": 107.0, "cell_ua": 400.0},
          SLOW: {"tail_master_ua": 148.0, "tail_slave_ua": 146.0, "buffer_ua": 106.0, "cell_ua": 402.0}},
}


def dc_run(cell, corner, figures=None):
    """A DC bench result as knurl.dcbench writes it."""
    case = cml_spec.load().corner(corner)
    figures = dict(DC_FIGURES[cell][corner] if figures is None else figures)
    return dcbench.record(cell, case, datasheet.ROOT / "benches" / "bench_dc.sp",
                          datasheet.ROOT / "build" / "extracted" / f"{cell}.spice", figures, [])


def layout(folder, cell, width, height=HEIGHT):
    """A GDS of the cell holding its prBoundary and a metal shape that runs past it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    top.add(gdstk.rectangle((0, 0), (width, height), layer=189, datatype=4))
    top.add(gdstk.rectangle((-1, 1), (width + 5, 2), layer=8, datatype=0))
    folder.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(folder / f"{cell}.gds"))


@pytest.fixture
def runs():
    return {"char": {TYPICAL: result(TYPICAL), SLOW: result(SLOW)},
            "toggle": {TYPICAL: toggle(TYPICAL), SLOW: toggle(SLOW, rate=1.3671875, energy=None)},
            "dc": {TYPICAL: dc_run(CELL, TYPICAL), SLOW: dc_run(CELL, SLOW)}}


def write(tmp_path, runs, name="datasheet.md", lef_path=None, drawn=True):
    for kind, corners in runs.items():
        for corner, data in corners.items():
            save(tmp_path / kind, data, corner)
    if drawn:
        layout(tmp_path / "gds", CELL, WIDTH_UM[CELL])
    out = tmp_path / "doc" / name
    datasheet.write([CELL], tmp_path / "char", tmp_path / "toggle", out, tmp_path / "dc", tmp_path / "gds", lef_path)
    return out.read_text()


def section(text, cell):
    lines = text.splitlines()
    first = lines.index(f"## {cell}")
    rest = [index for index, line in enumerate(lines) if line.startswith("## ") and index > first]
    return lines[first:rest[0] if rest else len(lines)]


def rows(text, cell=CELL, columns=COLUMNS, keys=(TYPICAL, SLOW)):
    found = {}
    for line in section(text, cell):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] in keys and len(cells) == len(columns):
            found[cells[0]] = dict(zip(columns, cells))
    return found


def sizes(text, cells=(CELL, DFF, KIT)):
    return rows(text, "Cell size", SIZE_COLUMNS, cells)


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
    # the figures, then the DC bench currents
    assert [line.split("|")[1].strip() for line in lines] == [TYPICAL, SLOW] * 2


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
    assert "| CK | L1 | 27 | 29.1 |" in text
    assert "| VBN | bias | 141 | 141 |" in text
    assert "CK and CK_N are L1 pins." in text
    assert "LC levels of the clock pairs inside the cell" in text


def test_clock_class_follows_the_configuration(monkeypatch, tmp_path, runs):
    # a clock pin 160 mV under VDD at its high level is of class LC, wherever the class is stated
    cell = config.cell
    lc = ["vdd - 0.46", "vdd - 0.16"]
    monkeypatch.setattr(config, "cell", lambda name, data=None: dataclasses.replace(
        cell(name, data), levels=dict(cell(name, data).levels, CK=lc, CK_N=lc)))
    text = write(tmp_path, runs)
    assert "| CK | LC | 27 | 27 |" in text
    assert "| D | L1 | 15.8 | 15.8 |" in text
    assert "CK and CK_N are LC pins." in text


# current of the clock buffer

def test_buffer_share_by_hand(tmp_path, runs):
    # 150 of 250 uA and 140 of 261 uA
    found = rows(write(tmp_path, runs), columns=DC_COLUMNS)
    assert found[TYPICAL] == {"corner": TYPICAL, "buffer": "150", "tail": "100", "supply": "250", "share": "60%"}
    assert found[SLOW] == {"corner": SLOW, "buffer": "140", "tail": "120", "supply": "261", "share": "54%"}


def test_buffer_share_heads(tmp_path, runs):
    text = "\n".join(section(write(tmp_path, runs), CELL))
    assert ("| corner | clock buffer (uA) | latch tail (uA) | cell supply (uA) | clock buffer share of the supply |"
            in text)
    assert f"`python3 -m knurl.dcbench {CELL}`, build/dc/{CELL}/CORNER.json" in text
    assert "supply current (uA)" in text and "tail current (uA)" not in text


def test_missing_dc_run(tmp_path, runs):
    del runs["dc"][SLOW]
    with pytest.raises(DatasheetError, match=f"no result .*dc/{CELL}/{SLOW}.json"):
        write(tmp_path, runs)


def test_garbled_dc_run(tmp_path, runs):
    path = tmp_path / "dc" / CELL / f"{TYPICAL}.json"
    del runs["dc"][TYPICAL]
    path.parent.mkdir(parents=True)
    path.write_text('{"figures": {"buffer_ua": 150.0,')
    with pytest.raises(DatasheetError, match="not JSON"):
        write(tmp_path, runs)


@pytest.mark.parametrize("name", ["buffer_ua", "cell_ua", "tail_ua"])
def test_dc_run_without_a_figure(tmp_path, runs, name):
    del runs["dc"][SLOW]["figures"][name]
    with pytest.raises(DatasheetError, match=f"no figure {name}"):
        write(tmp_path, runs)


@pytest.mark.parametrize("value", [0.0, -150.0, "150", None, True])
def test_dc_figure_not_a_current(tmp_path, runs, value):
    runs["dc"][TYPICAL]["figures"]["buffer_ua"] = value
    with pytest.raises(DatasheetError, match="buffer_ua in .* not a positive number"):
        write(tmp_path, runs)


def test_dc_run_without_figures(tmp_path, runs):
    runs["dc"][TYPICAL] = ["buffer_ua", 150.0]
    with pytest.raises(DatasheetError, match="holds no figures"):
        write(tmp_path, runs)


@pytest.mark.parametrize("key, value", [("case", "slow_rppd_bcs"), ("cell", DFF)])
def test_dc_run_of_another_case(tmp_path, runs, key, value):
    runs["dc"][TYPICAL][key] = value
    with pytest.raises(DatasheetError, match=f"not of {CELL} at {TYPICAL}"):
        write(tmp_path, runs)


@pytest.mark.parametrize("sign", [1, -1])
def test_dc_parts_just_inside_the_supply(tmp_path, runs, sign):
    # the parts add up to 250 uA; the supply may differ from them by 1% of its own value
    runs["dc"][TYPICAL]["figures"]["cell_ua"] = 250.0 / (1 - sign * dcbench.SPLIT_SHARE * (1 - 1e-6))
    assert rows(write(tmp_path, runs), columns=DC_COLUMNS)[TYPICAL]["buffer"] == "150"


@pytest.mark.parametrize("sign", [1, -1])
def test_dc_parts_just_past_the_supply(tmp_path, runs, sign):
    runs["dc"][TYPICAL]["figures"]["cell_ua"] = 250.0 / (1 - sign * dcbench.SPLIT_SHARE * (1 + 1e-6))
    with pytest.raises(DatasheetError, match="add up to"):
        write(tmp_path, runs)


# cell size

def test_size_by_hand(tmp_path, runs):
    # 24 um is 1.724 times 13.92 um, and 24 um by 7.56 um is 181.44 um2
    found = sizes(write(tmp_path, runs), (CELL, KIT))
    assert found[CELL] == {"cell": CELL, "width": "24", "height": "7.56", "area": "181.4", "ratio": "1.72",
                           "source": f"prBoundary (189/4) of build/gds/{CELL}.gds"}
    assert found[KIT] == {"cell": KIT, "width": "13.92", "height": "3.78", "area": "52.6", "ratio": "1.00",
                          "source": f"SIZE of MACRO {KIT} in $PDK_ROOT/{datasheet.KIT_LEF}"}


def test_kit_size_from_the_kit():
    assert datasheet.kit_size(KIT, datasheet.kit_lef()) == (13.92, 3.78)


def kit_lef(folder, text):
    path = folder / "kit.lef"
    path.write_text(text)
    return path


def test_kit_size_from_its_own_macro(tmp_path):
    text = (f"MACRO sg13g2_dfrbp_2\n  SIZE 14.4 BY 3.78 ;\nEND sg13g2_dfrbp_2\n"
            f"MACRO {KIT}\n  CLASS CORE ;\n  SIZE 11.5 BY 3.5 ;\nEND {KIT}\n"
            f"MACRO sg13g2_inv_1\n  SIZE 0.96 BY 3.78 ;\nEND sg13g2_inv_1\n")
    assert datasheet.kit_size(KIT, kit_lef(tmp_path, text)) == (11.5, 3.5)


def test_kit_lef_missing(tmp_path, runs):
    with pytest.raises(DatasheetError, match="no kit LEF .*absent.lef"):
        write(tmp_path, runs, lef_path=tmp_path / "absent.lef")


def test_kit_lef_without_pdk_root(monkeypatch, tmp_path, runs):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(DatasheetError, match="PDK_ROOT is not set"):
        write(tmp_path, runs)


def test_kit_lef_without_size_line(tmp_path, runs):
    # the next macro's SIZE must not stand in for the flip-flop's
    text = f"MACRO {KIT}\n  CLASS CORE ;\nEND {KIT}\nMACRO sg13g2_inv_1\n  SIZE 0.96 BY 3.78 ;\nEND sg13g2_inv_1\n"
    with pytest.raises(DatasheetError, match=f"MACRO {KIT} of .* has no SIZE line"):
        write(tmp_path, runs, lef_path=kit_lef(tmp_path, text))


def test_kit_lef_without_the_macro(tmp_path, runs):
    text = "MACRO sg13g2_inv_1\n  SIZE 0.96 BY 3.78 ;\nEND sg13g2_inv_1\n"
    with pytest.raises(DatasheetError, match=f"has no MACRO {KIT}"):
        write(tmp_path, runs, lef_path=kit_lef(tmp_path, text))


@pytest.mark.parametrize("line, message", [("SIZE 13.92 3.78 ;", "not a SIZE line"),
                                           ("SIZE 13.92 BY ;", "not a SIZE line"),
                                           ("SIZE wide BY 3.78 ;", "not a SIZE line"),
                                           ("SIZE 0 BY 3.78 ;", "width .* not a positive number"),
                                           ("SIZE 13.92 BY nan ;", "height .* not a positive number")])
def test_kit_lef_garbled_size_line(tmp_path, runs, line, message):
    text = f"MACRO {KIT}\n  {line}\nEND {KIT}\n"
    with pytest.raises(DatasheetError, match=message):
        write(tmp_path, runs, lef_path=kit_lef(tmp_path, text))


def test_gds_missing(tmp_path, runs):
    with pytest.raises(DatasheetError, match=f"no GDS at .*gds/{CELL}.gds"):
        write(tmp_path, runs, drawn=False)


def test_gds_without_boundary(tmp_path, runs):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell(CELL).add(gdstk.rectangle((0, 0), (24, HEIGHT), layer=189, datatype=0))
    (tmp_path / "gds").mkdir()
    library.write_gds(str(tmp_path / "gds" / f"{CELL}.gds"))
    with pytest.raises(DatasheetError, match="0 prBoundary shapes"):
        write(tmp_path, runs, drawn=False)


def test_gds_garbled(tmp_path, runs):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / f"{CELL}.gds").write_bytes(b"not a stream file")
    with pytest.raises(DatasheetError, match="GDS"):
        write(tmp_path, runs, drawn=False)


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
            ("char", DFF): dff, ("toggle", DFF): dff_toggle, ("toggle", KIT): kit,
            ("dc", CELL): {corner: dc_run(CELL, corner) for corner in (TYPICAL, SLOW)},
            ("dc", DFF): {corner: dc_run(DFF, corner) for corner in (TYPICAL, SLOW)}}


def write_library(tmp_path, library, cells=(CELL, DFF, KIT), name="datasheet.md"):
    for (kind, cell), corners in library.items():
        for corner, data in corners.items():
            path = tmp_path / kind / cell / f"{corner}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1))
    for cell, width in WIDTH_UM.items():
        layout(tmp_path / "gds", cell, width)
    out = tmp_path / "doc" / name
    datasheet.write(list(cells), tmp_path / "char", tmp_path / "toggle", out, tmp_path / "dc", tmp_path / "gds")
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
    assert any("supply current (uA)" in line for line in lines)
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


def test_flip_flop_buffer_share_by_hand(tmp_path, library):
    # 144 of 435 uA and 145 of 438 uA; the master's and the slave's tails in their own columns
    found = rows(write_library(tmp_path, library), DFF, DFF_DC_COLUMNS)
    assert found[TYPICAL] == {"corner": TYPICAL, "buffer": "144", "master": "150", "slave": "140", "supply": "435",
                              "share": "33%"}
    assert found[SLOW] == {"corner": SLOW, "buffer": "145", "master": "146", "slave": "147", "supply": "438",
                           "share": "33%"}
    assert rows(write_library(tmp_path, library), CELL, DC_COLUMNS)[TYPICAL]["share"] == "60%"


@pytest.mark.parametrize("name", ["tail_master_ua", "tail_slave_ua"])
def test_flip_flop_dc_run_without_a_tail(tmp_path, library, name):
    del library[("dc", DFF)][TYPICAL]["figures"][name]
    with pytest.raises(DatasheetError, match=f"no figure {name}"):
        write_library(tmp_path, library)


def test_library_sizes(tmp_path, library):
    # 41.76 um is 3.0 times 13.92 um
    found = sizes(write_library(tmp_path, library, (KIT, DFF, CELL)))
    assert [found[cell]["ratio"] for cell in (CELL, DFF, KIT)] == ["1.72", "3.00", "1.00"]
    assert found[DFF]["area"] == "315.7"
    lines = section(write_library(tmp_path, library, (DFF, CELL)), "Cell size")
    assert [line.split("|")[1].strip() for line in lines if line.startswith("| cml_") or line.startswith("| sg13g2")] \
        == [DFF, CELL, KIT]


def test_clock_of_the_cml_cells(tmp_path, library):
    lines = section(write_library(tmp_path, library), KIT)
    clocks = {line.split("|")[1].strip(): line.split("|")[3].strip() for line in lines if line.startswith("| cml_")}
    assert clocks == {CELL: "CML at the L1 levels", DFF: "CML at the L1 levels"}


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


# flip-flop with the merged AND

@pytest.fixture
def and_library(monkeypatch, library):
    # where the characterisation and the DC bench do not know cml_dffand yet, it stands in as cml_dff
    if AND not in characterise.CELLS:
        monkeypatch.setitem(characterise.CELLS, AND, characterise.FlipFlop(name=AND, data="A", clock="CK", output="Q"))
    if AND not in dcbench.SUPPLY_PARTS:
        monkeypatch.setitem(dcbench.SUPPLY_PARTS, AND, dcbench.SUPPLY_PARTS[DFF])
    char, runs = {}, {}
    for corner in (TYPICAL, SLOW):
        data = case("datasheet_cml_dff_char.json", corner)
        data["cell"] = AND
        pins = data.pop("capacitance_pf")
        data["capacitance_pf"] = {"A": pins["D"], "A_N": pins["D_N"], "B": dict(pins["D"], mean=0.0187),
                                  "B_N": dict(pins["D_N"], mean=0.0188), "CK": pins["CK"], "CK_N": pins["CK_N"],
                                  "VBN": pins["VBN"]}
        char[corner] = data
        single = case("datasheet_cml_dff_toggle.json", corner)
        runs[corner] = {"cell": AND, "corner": corner, "design_ghz": 2.0,
                        "runs": {fed: dict(single, cell=AND, fed=fed, held=[held])
                                 for fed, held in (("A", "B"), ("B", "A"))}}
    runs[TYPICAL]["runs"]["A"].update(rate_ghz=1.625, energy_fj_at_design=263.67)
    runs[TYPICAL]["runs"]["B"].update(rate_ghz=1.46875, energy_fj_at_design=263.6)
    runs[SLOW]["runs"]["A"].update(rate_ghz=1.671875, energy_fj_at_design=235.83)
    runs[SLOW]["runs"]["B"].update(rate_ghz=1.515625, energy_fj_at_design=None)
    library.update({("char", AND): char, ("toggle", AND): runs,
                    ("dc", AND): {corner: dc_run(AND, corner) for corner in (TYPICAL, SLOW)}})
    return library


def write_and(tmp_path, library, cells=(CELL, DFF, AND, KIT)):
    return write_library(tmp_path, library, cells)


def test_and_rows_of_both_runs(tmp_path, and_library):
    # rates to three figures: 1.625 is 1.62 (half to even), 1.46875 is 1.47
    found = rows(write_and(tmp_path, and_library), AND, AND_COLUMNS)
    assert found[TYPICAL] == {"corner": TYPICAL, "swing": "279", "current": "207", "clock": "123 / 136",
                              "constraints": "21.1 / -4.2", "rate_a": "1.62", "rate_b": "1.47",
                              "energy_a": "264", "energy_b": "264"}
    assert [found[SLOW][key] for key in ("rate_a", "rate_b", "energy_a", "energy_b")] == \
        ["1.67", "1.52", "236", "not run"]


def test_and_heads_and_text(tmp_path, and_library):
    lines = section(write_and(tmp_path, and_library), AND)
    assert ("| corner | swing (mV) | supply current (uA) | CK to Q (ps), rise / fall | setup / hold (ps) | "
            "toggle rate, Q_N on A (GHz) | toggle rate, Q_N on B (GHz) | "
            "energy per input cycle at 2 GHz, Q_N on A (fJ) | energy per input cycle at 2 GHz, Q_N on B (fJ) |"
            in lines)
    text = " ".join(lines)
    assert ("a divide-by-2 of one flip-flop with Q_N wired to A, B held high, and of one flip-flop with Q_N wired "
            "to B, A held high, in which") in text
    assert "the other data pair high at its L1 levels, the true pin at VDD and the complement 300 mV below VDD" in text
    assert f"`python3 -m knurl.toggle {AND}`, build/toggle/{AND}/CORNER.json, one search per run" in text
    assert f"`python3 -m knurl.dcbench {AND}`, build/dc/{AND}/CORNER.json" in text
    assert "setup and hold against the rising edge of CK" in text


def test_and_pins(tmp_path, and_library):
    text = write_and(tmp_path, and_library)
    assert "| A | L1 | 16.1 | 16.1 |" in text
    assert "| B_N | L1 | 18.8 | 18.8 |" in text
    assert "| VBN | bias | 287 | 287 |" in text


def test_and_buffer_share_by_hand(tmp_path, and_library):
    # 107 of 400 uA and 106 of 402 uA
    found = rows(write_and(tmp_path, and_library), AND, DFF_DC_COLUMNS)
    assert found[TYPICAL] == {"corner": TYPICAL, "buffer": "107", "master": "152", "slave": "141", "supply": "400",
                              "share": "27%"}
    assert found[SLOW]["share"] == "26%"


def test_and_beside_the_kit(tmp_path, and_library):
    lines = section(write_and(tmp_path, and_library), KIT)
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith(f"| {AND} ")]
    assert table == [[AND, "one flip-flop with Q_N wired to A, B held high", "CML at the L1 levels", "1.62", "1.67",
                      "264", "236"],
                     [AND, "one flip-flop with Q_N wired to B, A held high", "CML at the L1 levels", "1.47", "1.52",
                      "264", "not run"]]
    dff = [line for line in lines if line.startswith(f"| {DFF} ")]
    assert len(dff) == 1 and "| 2.48 | 2.19 | 104 | 104 |" in dff[0]


def test_and_size_beside_the_kit(tmp_path, and_library):
    # 144.96 um is 10.414 times 13.92 um, and 144.96 um by 7.56 um is 1095.9 um2
    found = sizes(write_and(tmp_path, and_library), (AND, DFF, KIT))
    assert found[AND] == {"cell": AND, "width": "144.96", "height": "7.56", "area": "1095.9", "ratio": "10.41",
                          "source": f"prBoundary (189/4) of build/gds/{AND}.gds"}
    assert (found[DFF]["ratio"], found[KIT]["ratio"]) == ("3.00", "1.00")


@pytest.mark.parametrize("kind", ["char", "toggle", "dc"])
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_and_missing_input(tmp_path, and_library, kind, corner):
    del and_library[(kind, AND)][corner]
    with pytest.raises(DatasheetError, match=f"no result .*{kind}/{AND}/{corner}.json"):
        write_and(tmp_path, and_library)


@pytest.mark.parametrize("kind", ["char", "toggle", "dc"])
def test_and_garbled_input(tmp_path, and_library, kind):
    path = tmp_path / kind / AND / f"{SLOW}.json"
    del and_library[(kind, AND)][SLOW]
    path.parent.mkdir(parents=True)
    path.write_text('{"runs": {"A": {"rate_ghz": 1.6')
    with pytest.raises(DatasheetError, match="not JSON"):
        write_and(tmp_path, and_library)


@pytest.mark.parametrize("fed", ["A", "B"])
def test_and_toggle_without_a_run(tmp_path, and_library, fed):
    del and_library[("toggle", AND)][TYPICAL]["runs"][fed]
    with pytest.raises(DatasheetError, match=f"no run with Q_N on {fed}"):
        write_and(tmp_path, and_library)


def test_and_toggle_of_one_run(tmp_path, and_library):
    # a file of the cml_dff form, with no runs table, cannot stand for both runs
    and_library[("toggle", AND)][TYPICAL] = case("datasheet_cml_dff_toggle.json", TYPICAL)
    with pytest.raises(DatasheetError, match="holds no runs"):
        write_and(tmp_path, and_library)


def test_and_runs_swapped(tmp_path, and_library):
    runs = and_library[("toggle", AND)][SLOW]["runs"]
    runs["A"], runs["B"] = runs["B"], runs["A"]
    with pytest.raises(DatasheetError, match="the run under A .* is fed on 'B'"):
        write_and(tmp_path, and_library)


@pytest.mark.parametrize("fed", ["A", "B"])
def test_and_energy_at_other_frequency(tmp_path, and_library, fed):
    and_library[("toggle", AND)][SLOW]["runs"][fed]["design_ghz"] = 2.4
    with pytest.raises(DatasheetError, match=f"with Q_N on {fed} gives its energy at 2.4 GHz, not at 2 GHz"):
        write_and(tmp_path, and_library)


@pytest.mark.parametrize("key", ["rate_ghz", "energy_fj_at_design"])
def test_and_run_without_a_figure(tmp_path, and_library, key):
    del and_library[("toggle", AND)][TYPICAL]["runs"]["B"][key]
    with pytest.raises(DatasheetError, match=key):
        write_and(tmp_path, and_library)


@pytest.mark.parametrize("sign", [1, -1])
def test_and_dc_parts_just_past_the_supply(tmp_path, and_library, sign):
    # the parts add up to 400 uA at typ
    and_library[("dc", AND)][TYPICAL]["figures"]["cell_ua"] = 400.0 / (1 - sign * dcbench.SPLIT_SHARE * (1 + 1e-6))
    with pytest.raises(DatasheetError, match="add up to"):
        write_and(tmp_path, and_library)


def test_and_dc_parts_unknown(monkeypatch, tmp_path, and_library):
    monkeypatch.delitem(dcbench.SUPPLY_PARTS, AND)
    with pytest.raises(DatasheetError, match=f"the DC bench names no supply parts of {AND}"):
        write_and(tmp_path, and_library)


def test_and_recipe_unknown(monkeypatch, tmp_path, and_library):
    monkeypatch.delitem(characterise.CELLS, AND)
    with pytest.raises(DatasheetError, match=f"no characterisation recipe for cell {AND}"):
        write_and(tmp_path, and_library)
