import json
import math
import shutil
from pathlib import Path

import pytest

from characterisation import (AND_FLIP_FLOP, CELL, FLIP_FLOP, LOADS, SLEWS, SLOW, TYPICAL, and_flip_flop_result,
                             flip_flop_result, lef, result, save)
from knurl import liberty, verilog
from knurl.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def folders(tmp_path):
    lef(tmp_path / "lef")
    return tmp_path


def run(folders, data=None, corner=TYPICAL):
    if data is not None:
        save(folders / "char", data, corner)
    return liberty.write(corner, [CELL], folders / "char", folders / "lib", folders / "lef")


def read(path, name=CELL):
    library = verilog.parse(path.read_text())
    (cell,) = verilog.find(library, "cell", name)
    return library, cell


def numbers(arguments):
    (text,) = arguments
    return [float(item) for item in text.split(",")]


def pin_of(cell, name):
    (pin,) = verilog.find(cell, "pin", name)
    return pin


def tables(group):
    return {child["type"]: child for child in group["groups"]}


def timing(cell, pin, related, kind):
    found = [group for group in verilog.find(pin_of(cell, pin), "timing")
             if group["attributes"]["related_pin"] == related and group["attributes"]["timing_type"] == kind]
    assert len(found) == 1
    return tables(found[0])


def power(cell, pin, key, value):
    found = [group for group in verilog.find(pin_of(cell, pin), "internal_power")
             if group["attributes"].get(key) == value]
    assert len(found) == 1
    return tables(found[0])


# library

def test_library_named_after_corner(folders):
    path = run(folders, result())
    assert path == folders / "lib" / f"knurl_{TYPICAL}.lib"
    library, _ = read(path)
    assert library["name"] == f"knurl_{TYPICAL}"
    assert library["attributes"]["default_operating_conditions"] == TYPICAL


def test_slow_corner_conditions(folders):
    path = run(folders, result(SLOW), SLOW)
    library, _ = read(path)
    assert library["name"] == f"knurl_{SLOW}"
    (conditions,) = verilog.find(library, "operating_conditions", SLOW)
    assert float(conditions["attributes"]["voltage"]) == pytest.approx(1.08)
    assert float(conditions["attributes"]["temperature"]) == pytest.approx(125.0)
    assert float(library["attributes"]["nom_voltage"]) == pytest.approx(1.08)


# area and leakage

def test_area_from_lef_size(folders):
    _, cell = read(run(folders, result()))
    assert float(cell["attributes"]["area"]) == pytest.approx(12.5 * 4.0)


def test_area_from_built_lef(folders):
    shutil.copy(CASES / "lef_cml_latch_size.lef", folders / "lef" / f"{CELL}.lef")
    _, cell = read(run(folders, result()))
    assert float(cell["attributes"]["area"]) == pytest.approx(45.12 * 7.56, rel=1e-5)


@pytest.mark.parametrize("first, second", [(100.0, 300.0), (300.0, 100.0)])
def test_leakage_is_mean_of_states(folders, first, second):
    data = result()
    data["static"]["leakage_nw"] = {"CK&D&IQ": first, "!CK&D&!IQ": second}
    _, cell = read(run(folders, data))
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(200.0)
    states = {group["attributes"]["when"]: float(group["attributes"]["value"])
              for group in verilog.find(cell, "leakage_power")}
    assert states == {"CK&D&IQ": first, "!CK&D&!IQ": second}


# delay tables

def test_delay_lands_in_row_and_column(folders):
    data = result()
    marked = [[0.05] * len(LOADS) for _ in SLEWS]
    marked[3][1] = 0.75
    data["arcs"][0]["cell_rise"] = marked
    _, cell = read(run(folders, data))
    found = timing(cell, "Q", "D", "combinational")["cell_rise"]
    assert numbers(found["attributes"]["index_1"]) == SLEWS
    assert numbers(found["attributes"]["index_2"]) == LOADS
    rows = verilog.values(found)
    assert len(rows) == len(SLEWS)
    assert all(len(row) == len(LOADS) for row in rows)
    assert rows[3][1] == 0.75
    assert sum(value == 0.75 for row in rows for value in row) == 1


def test_every_table_written_as_given(folders):
    data = result()
    _, cell = read(run(folders, data))
    for arc in data["arcs"]:
        found = timing(cell, arc["pin"], arc["related"], arc["type"])
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            assert verilog.values(found[name]) == arc[name], (arc["pin"], arc["related"], name)


def test_rise_stays_out_of_fall(folders):
    data = result()
    data["arcs"][2]["cell_rise"][2][2] = 0.987
    _, cell = read(run(folders, data))
    found = timing(cell, "Q", "CK", "rising_edge")
    assert verilog.values(found["cell_rise"])[2][2] == 0.987
    for name in ("cell_fall", "rise_transition", "fall_transition"):
        assert all(value != 0.987 for row in verilog.values(found[name]) for value in row)
    other = timing(cell, "Q_N", "CK", "rising_edge")
    assert all(value != 0.987 for table in other.values() for row in verilog.values(table) for value in row)


def test_timing_sense_and_type(folders):
    _, cell = read(run(folders, result()))
    for pin, related, sense, kind in [("Q", "D", "positive_unate", "combinational"),
                                      ("Q_N", "D", "negative_unate", "combinational"),
                                      ("Q", "CK", "non_unate", "rising_edge")]:
        (group,) = [group for group in verilog.find(pin_of(cell, pin), "timing")
                    if group["attributes"]["related_pin"] == related]
        assert group["attributes"]["timing_sense"] == sense
        assert group["attributes"]["timing_type"] == kind


# energies

def test_arc_energy_in_pj(folders):
    data = result()
    _, cell = read(run(folders, data))
    for arc in (data["arcs"][0], data["arcs"][2]):
        found = power(cell, "Q", "related_pin", arc["related"])
        for name, source in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
            rows = verilog.values(found[name])
            expected = [[value * 1e-3 for value in row] for row in arc[source]]
            assert rows == [pytest.approx(row, rel=1e-5) for row in expected], (arc["related"], name)


def test_energy_carried_once(folders):
    _, cell = read(run(folders, result()))
    assert verilog.find(pin_of(cell, "Q_N"), "internal_power") == []


def test_input_energy_in_pj(folders):
    data = result()
    _, cell = read(run(folders, data))
    for entry in data["input_energy"]:
        found = power(cell, entry["pin"], "when", entry["when"])
        (rise,) = verilog.values(found["rise_power"])
        (fall,) = verilog.values(found["fall_power"])
        assert rise == pytest.approx([value * 1e-3 for value in entry["rise"]], rel=1e-5)
        assert fall == pytest.approx([value * 1e-3 for value in entry["fall"]], rel=1e-5)
        assert numbers(found["rise_power"]["attributes"]["index_1"]) == SLEWS


# constraints

@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_from_rising_and_falling_search(folders, kind):
    data = result()
    rising = [0.011, 0.012, 0.013, 0.014, 0.015]
    falling = [-0.021, -0.022, -0.023, -0.024, -0.025]
    for entry in data["constraints"]:
        if entry["kind"] == kind:
            entry["values_ns"] = rising if entry["data_rises"] else falling
    _, cell = read(run(folders, data))
    found = timing(cell, "D", "CK", f"{kind}_falling")
    assert verilog.values(found["rise_constraint"]) == [rising]
    assert verilog.values(found["fall_constraint"]) == [falling]
    assert numbers(found["rise_constraint"]["attributes"]["index_1"]) == SLEWS


def test_constraint_order_in_file_ignored(folders):
    data = result()
    data["constraints"].reverse()
    _, cell = read(run(folders, data))
    found = timing(cell, "D", "CK", "setup_falling")
    assert verilog.values(found["rise_constraint"])[0][2] == pytest.approx(0.013)
    assert verilog.values(found["fall_constraint"])[0][2] == pytest.approx(0.0098)


def test_constraint_search_missing(folders):
    data = result()
    data["constraints"] = [entry for entry in data["constraints"]
                           if not (entry["kind"] == "hold" and not entry["data_rises"])]
    with pytest.raises(LibertyError, match="hold"):
        run(folders, data)


# bad input

def test_missing_json(folders):
    with pytest.raises(LibertyError, match="no characterisation"):
        run(folders)


def test_garbled_json(folders):
    path = folders / "char" / CELL / f"{TYPICAL}.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "cml_latch", "arcs": [')
    with pytest.raises(LibertyError, match="not JSON"):
        run(folders)


@pytest.mark.parametrize("key, value", [("cell", "other_latch"), ("corner", SLOW)])
def test_json_names_other(folders, key, value):
    data = result()
    data[key] = value
    with pytest.raises(LibertyError, match="not cml_latch at typ_1p20V_25C"):
        run(folders, data, TYPICAL)


def test_result_without_arcs(folders):
    data = result()
    data["arcs"] = []
    with pytest.raises(LibertyError, match="no arc"):
        run(folders, data)


@pytest.mark.parametrize("key", ["arcs", "constraints", "capacitance_pf", "input_energy", "static", "cell",
                                 "corner"])
def test_result_lacking_key(folders, key):
    data = result()
    del data[key]
    with pytest.raises(LibertyError):
        run(folders, data)


def drop_arc_table(data):
    del data["arcs"][0]["cell_fall"]


def drop_leakage(data):
    del data["static"]["leakage_nw"]


def drop_capacitance(data):
    del data["capacitance_pf"]["D_N"]


def drop_loads(data):
    del data["arcs"][1]["loads_pf"]


@pytest.mark.parametrize("change", [drop_arc_table, drop_leakage, drop_capacitance, drop_loads])
def test_result_lacking_inner_key(folders, change):
    data = result()
    change(data)
    with pytest.raises(LibertyError):
        run(folders, data)


def transposed(data):
    arc = data["arcs"][0]
    arc["cell_rise"] = [list(column) for column in zip(*arc["cell_rise"])]


def short_row(data):
    data["arcs"][1]["fall_transition"][2].pop()


def short_energy(data):
    data["arcs"][2]["rise_energy"].pop()


def short_constraint(data):
    data["constraints"][0]["values_ns"].pop()


def short_input_energy(data):
    data["input_energy"][1]["fall"].pop()


@pytest.mark.parametrize("change", [transposed, short_row, short_energy, short_constraint, short_input_energy])
def test_table_wrong_shape(folders, change):
    data = result()
    change(data)
    with pytest.raises(LibertyError, match="table"):
        run(folders, data)


def nan_delay(data):
    data["arcs"][0]["cell_rise"][1][1] = math.nan


def infinite_capacitance(data):
    data["capacitance_pf"]["CK"]["mean"] = math.inf


def nan_leakage(data):
    data["static"]["leakage_nw"]["CK&D&IQ"] = math.nan


def infinite_constraint(data):
    data["constraints"][3]["values_ns"][0] = -math.inf


def nan_energy(data):
    data["arcs"][2]["fall_energy"][4][3] = math.nan


@pytest.mark.parametrize("change", [nan_delay, infinite_capacitance, nan_leakage, infinite_constraint, nan_energy])
def test_non_finite_value(folders, change):
    data = result()
    change(data)
    with pytest.raises(LibertyError, match="not finite"):
        run(folders, data)


def test_lef_without_size(folders):
    (folders / "lef" / f"{CELL}.lef").write_text(f"VERSION 5.8 ;\nMACRO {CELL}\n  CLASS BLOCK ;\nEND {CELL}\n")
    with pytest.raises(LibertyError, match="no SIZE line"):
        run(folders, result())


def test_lef_missing(folders):
    (folders / "lef" / f"{CELL}.lef").unlink()
    with pytest.raises(LibertyError, match="no LEF"):
        run(folders, result())


def test_nothing_written_on_error(folders):
    data = result()
    data["arcs"] = []
    with pytest.raises(LibertyError):
        run(folders, data)
    assert not (folders / "lib" / f"knurl_{TYPICAL}.lib").exists()


# a real characterisation cut down to three slews by three loads
def test_built_characterisation_reads_back(folders):
    data = json.loads((CASES / "char_cml_latch_typ.json").read_text())
    _, cell = read(run(folders, data))
    for arc in data["arcs"]:
        found = timing(cell, arc["pin"], arc["related"], arc["type"])
        for name in ("cell_rise", "cell_fall"):
            assert verilog.values(found[name]) == arc[name]


# flip-flop

@pytest.fixture
def flip_flop_folders(tmp_path):
    lef(tmp_path / "lef", 20.16, 7.56, FLIP_FLOP)
    return tmp_path


def run_flip_flop(folders, data=None, corner=TYPICAL, cells=(FLIP_FLOP,)):
    if data is not None:
        save(folders / "char", data, corner, FLIP_FLOP)
    return liberty.write(corner, list(cells), folders / "char", folders / "lib", folders / "lef")


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_flip_flop_group(flip_flop_folders, corner):
    _, cell = read(run_flip_flop(flip_flop_folders, flip_flop_result(corner), corner), FLIP_FLOP)
    (group,) = verilog.find(cell, "ff")
    assert group["name"] == "IQ"
    assert group["attributes"] == {"next_state": "D", "clocked_on": "CK"}
    assert verilog.find(cell, "latch") == []
    assert float(cell["attributes"]["area"]) == pytest.approx(20.16 * 7.56, rel=1e-5)
    assert [pin["name"] for pin in verilog.find(cell, "pin")] == ["D", "D_N", "CK", "CK_N", "VBN", "Q", "Q_N"]
    assert pin_of(cell, "Q")["attributes"]["function"] == "IQ"
    assert pin_of(cell, "Q_N")["attributes"]["function"] == "IQN"
    assert pin_of(cell, "CK")["attributes"]["clock"] == "true"


def test_flip_flop_complement_inputs_carry_capacitance_alone(flip_flop_folders):
    _, cell = read(run_flip_flop(flip_flop_folders, flip_flop_result()), FLIP_FLOP)
    for name, mean in (("D_N", 0.0132), ("CK_N", 0.0425)):
        pin = pin_of(cell, name)
        assert float(pin["attributes"]["capacitance"]) == pytest.approx(mean)
        assert pin["groups"] == []


def test_flip_flop_arcs_on_the_rising_clock(flip_flop_folders):
    data = flip_flop_result()
    _, cell = read(run_flip_flop(flip_flop_folders, data), FLIP_FLOP)
    for arc in data["arcs"]:
        found = timing(cell, arc["pin"], "CK", "rising_edge")
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            assert verilog.values(found[name]) == arc[name], (arc["pin"], name)
        (group,) = verilog.find(pin_of(cell, arc["pin"]), "timing")
        assert group["attributes"]["timing_sense"] == "non_unate"


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_flip_flop_constraints_on_the_rising_clock(flip_flop_folders, kind):
    data = flip_flop_result()
    rising = [0.051, 0.052, 0.053, 0.054, 0.055]
    falling = [-0.041, -0.042, -0.043, -0.044, -0.045]
    for entry in data["constraints"]:
        if entry["kind"] == kind:
            entry["values_ns"] = rising if entry["data_rises"] else falling
    _, cell = read(run_flip_flop(flip_flop_folders, data), FLIP_FLOP)
    found = timing(cell, "D", "CK", f"{kind}_rising")
    assert verilog.values(found["rise_constraint"]) == [rising]
    assert verilog.values(found["fall_constraint"]) == [falling]
    kinds = {group["attributes"]["timing_type"] for group in verilog.find(pin_of(cell, "D"), "timing")}
    assert kinds == {"setup_rising", "hold_rising"}


def test_flip_flop_input_energy_in_both_clock_states(flip_flop_folders):
    data = flip_flop_result()
    _, cell = read(run_flip_flop(flip_flop_folders, data), FLIP_FLOP)
    whens = {group["attributes"]["when"] for group in verilog.find(pin_of(cell, "D"), "internal_power")}
    assert whens == {"!CK", "CK"}
    (closed,) = verilog.values(power(cell, "D", "when", "CK")["fall_power"])
    assert closed == pytest.approx([-0.3e-3, -0.5e-3, -0.8e-3, -1.3e-3, -3.1e-3], rel=1e-5)


def test_latch_and_flip_flop_in_one_library(flip_flop_folders):
    lef(flip_flop_folders / "lef")
    save(flip_flop_folders / "char", result())
    path = run_flip_flop(flip_flop_folders, flip_flop_result(), cells=(CELL, FLIP_FLOP))
    _, latch = read(path, CELL)
    library, flip_flop = read(path, FLIP_FLOP)
    assert len(verilog.find(latch, "latch")) == 1 and verilog.find(latch, "ff") == []
    assert len(verilog.find(flip_flop, "ff")) == 1 and verilog.find(flip_flop, "latch") == []
    assert timing(latch, "D", "CK", "setup_falling")
    assert timing(flip_flop, "D", "CK", "setup_rising")
    (template,) = verilog.find(library, "lu_table_template", "constraint_5")
    assert template["attributes"]["variable_1"] == "related_pin_transition"


def test_flip_flop_json_missing(flip_flop_folders):
    lef(flip_flop_folders / "lef")
    save(flip_flop_folders / "char", result())
    with pytest.raises(LibertyError, match="no characterisation .*cml_dff"):
        run_flip_flop(flip_flop_folders, cells=(CELL, FLIP_FLOP))
    assert not (flip_flop_folders / "lib" / f"knurl_{TYPICAL}.lib").exists()


def test_flip_flop_json_garbled(flip_flop_folders):
    path = flip_flop_folders / "char" / FLIP_FLOP / f"{TYPICAL}.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "cml_dff", "arcs": [{"pin": "Q"')
    with pytest.raises(LibertyError, match="not JSON"):
        run_flip_flop(flip_flop_folders)


def test_flip_flop_json_naming_the_latch(flip_flop_folders):
    with pytest.raises(LibertyError, match="not cml_dff at"):
        run_flip_flop(flip_flop_folders, result())


def drop_false_output_arc(data):
    data["arcs"] = [arc for arc in data["arcs"] if arc["pin"] != "Q_N"]


def add_data_arc(data):
    data["arcs"].append(dict(data["arcs"][0], related="D", type="combinational", sense="positive_unate"))


def repeat_arc(data):
    data["arcs"].append(dict(data["arcs"][0]))


@pytest.mark.parametrize("change, message", [
    (drop_false_output_arc, "no rising_edge arc from CK to Q_N"),
    (add_data_arc, "combinational arc from D to Q, which its recipe lacks"),
    (repeat_arc, "holds an arc twice"),
])
def test_flip_flop_arcs_other_than_its_recipe(flip_flop_folders, change, message):
    data = flip_flop_result()
    change(data)
    with pytest.raises(LibertyError, match=message):
        run_flip_flop(flip_flop_folders, data)


def test_latch_without_its_data_arc(folders):
    data = result()
    data["arcs"] = [arc for arc in data["arcs"] if not (arc["related"] == "D" and arc["pin"] == "Q_N")]
    with pytest.raises(LibertyError, match="no combinational arc from D to Q_N"):
        run(folders, data)


def test_cell_without_recipe(tmp_path):
    data = result()
    data["cell"] = "nokit_latch"
    save(tmp_path / "char", data, cell="nokit_latch")
    lef(tmp_path / "lef", cell="nokit_latch")
    with pytest.raises(LibertyError, match="no characterisation recipe for cell nokit_latch"):
        liberty.write(TYPICAL, ["nokit_latch"], tmp_path / "char", tmp_path / "lib", tmp_path / "lef")


def test_flip_flop_command_line(flip_flop_folders, capsys):
    for corner in (TYPICAL, SLOW):
        save(flip_flop_folders / "char", flip_flop_result(corner), corner, FLIP_FLOP)
    liberty.main([FLIP_FLOP, "--char", str(flip_flop_folders / "char"), "--out", str(flip_flop_folders / "lib"),
                  "--lef", str(flip_flop_folders / "lef")])
    for corner in (TYPICAL, SLOW):
        _, cell = read(flip_flop_folders / "lib" / f"knurl_{corner}.lib", FLIP_FLOP)
        assert verilog.find(cell, "ff")


def test_flip_flop_command_line_without_characterisation(flip_flop_folders):
    with pytest.raises(SystemExit, match="liberty: no characterisation"):
        liberty.main([FLIP_FLOP, "--char", str(flip_flop_folders / "char"), "--out", str(flip_flop_folders / "lib"),
                      "--lef", str(flip_flop_folders / "lef")])


# a characterisation of the extracted flip-flop cut down to three slews by three loads
def test_built_flip_flop_characterisation_reads_back(flip_flop_folders):
    data = json.loads((CASES / "char_cml_dff_typ.json").read_text())
    _, cell = read(run_flip_flop(flip_flop_folders, data), FLIP_FLOP)
    for arc in data["arcs"]:
        found = timing(cell, arc["pin"], "CK", "rising_edge")
        for name in ("cell_rise", "cell_fall"):
            assert verilog.values(found[name]) == arc[name]
    setup = timing(cell, "D", "CK", "setup_rising")
    hold = timing(cell, "D", "CK", "hold_rising")
    for name in ("rise_constraint", "fall_constraint"):
        (setups,) = verilog.values(setup[name])
        (holds,) = verilog.values(hold[name])
        assert all(first > 0 > second for first, second in zip(setups, holds))


# flip-flop with two data pins ANDed

@pytest.fixture
def and_folders(tmp_path):
    lef(tmp_path / "lef", 30.24, 7.56, AND_FLIP_FLOP)
    return tmp_path


def run_and(folders, data, corner=TYPICAL):
    save(folders / "char", data, corner, AND_FLIP_FLOP)
    return liberty.write(corner, [AND_FLIP_FLOP], folders / "char", folders / "lib", folders / "lef")


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_and_flip_flop_group(and_folders, corner):
    _, cell = read(run_and(and_folders, and_flip_flop_result(corner), corner), AND_FLIP_FLOP)
    (group,) = verilog.find(cell, "ff")
    assert group["attributes"] == {"next_state": "(A&B)", "clocked_on": "CK"}
    assert [pin["name"] for pin in verilog.find(cell, "pin")] == ["A", "A_N", "B", "B_N", "CK", "CK_N", "VBN", "Q",
                                                                 "Q_N"]
    for name, mean in (("A_N", 0.0222), ("B_N", 0.0155), ("CK_N", 0.0092)):
        assert float(pin_of(cell, name)["attributes"]["capacitance"]) == pytest.approx(mean)
        assert pin_of(cell, name)["groups"] == []
    states = {group["attributes"]["when"] for group in verilog.find(cell, "leakage_power")}
    assert len(states) == 6 and "!CK&A&!B&IQ" in states


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_and_flip_flop_constraints_on_their_own_pin(and_folders, pin, kind):
    data = and_flip_flop_result()
    entries = {(entry["pin"], entry["kind"], entry["data_rises"]): entry for entry in data["constraints"]}
    _, cell = read(run_and(and_folders, data), AND_FLIP_FLOP)
    found = timing(cell, pin, "CK", f"{kind}_rising")
    assert verilog.values(found["rise_constraint"]) == [entries[(pin, kind, True)]["values_ns"]]
    assert verilog.values(found["fall_constraint"]) == [entries[(pin, kind, False)]["values_ns"]]
    kinds = sorted(group["attributes"]["timing_type"] for group in verilog.find(pin_of(cell, pin), "timing"))
    assert kinds == ["hold_rising", "setup_rising"]


def test_and_flip_flop_input_energy_by_pin_and_state(and_folders):
    data = and_flip_flop_result()
    _, cell = read(run_and(and_folders, data), AND_FLIP_FLOP)
    for pin, whens in (("A", {"!CK&B", "CK"}), ("B", {"!CK&A", "CK"}), ("CK", {"(A&B&IQ)|(!A&!IQ)|(!B&!IQ)"})):
        assert {group["attributes"]["when"] for group in verilog.find(pin_of(cell, pin), "internal_power")} == whens
    (rise,) = verilog.values(power(cell, "B", "when", "!CK&A")["rise_power"])
    assert rise == pytest.approx([-12.4e-3, -12.3e-3, -12.2e-3, -12.1e-3, -12.0e-3], rel=1e-5)


def unnamed_pin(data):
    del data["constraints"][5]["pin"]


def stray_pin(data):
    data["constraints"][5]["pin"] = "D"


def lost_search(data):
    del data["constraints"][7]


def doubled_search(data):
    data["constraints"][7] = dict(data["constraints"][6], data_rises=True)


@pytest.mark.parametrize("change, message", [
    (unnamed_pin, "names no data pin, and it has A and B"),
    (stray_pin, "names D, which is no data pin"),
    (lost_search, "lacks a rising or falling hold search of B"),
    (doubled_search, "lacks a rising or falling hold search of B, or has one twice"),
])
def test_and_flip_flop_garbled_constraints(and_folders, change, message):
    data = and_flip_flop_result()
    change(data)
    with pytest.raises(LibertyError, match=message):
        run_and(and_folders, data)
    assert not (and_folders / "lib" / f"knurl_{TYPICAL}.lib").exists()


def test_and_flip_flop_lacking_a_pin_capacitance(and_folders):
    data = and_flip_flop_result()
    del data["capacitance_pf"]["B_N"]
    with pytest.raises(LibertyError, match="no capacitance for pin B_N"):
        run_and(and_folders, data)


def test_constraint_without_a_pin_belongs_to_the_only_data_pin(flip_flop_folders):
    data = flip_flop_result()
    assert all("pin" not in entry for entry in data["constraints"])
    _, cell = read(run_flip_flop(flip_flop_folders, data), FLIP_FLOP)
    assert timing(cell, "D", "CK", "setup_rising")
