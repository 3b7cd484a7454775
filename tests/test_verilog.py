import re

import pytest

from characterisation import (AND_FLIP_FLOP, CELL, FLIP_FLOP, TYPICAL, and_flip_flop_result, flip_flop_result, lef,
                             result, save)
from knurl import liberty, verilog
from knurl.verilog import VerilogError

SMALL = """library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  cell (one) {
    area : 2.5;
    pin (A) {
      direction : input;
    }
  }
}
"""


def library(tmp_path, data):
    save(tmp_path / "char", data)
    lef(tmp_path / "lef")
    return liberty.write(TYPICAL, [CELL], tmp_path / "char", tmp_path / "lib", tmp_path / "lef")


def model(tmp_path, data):
    (path,) = verilog.write([CELL], library(tmp_path, data), tmp_path / "verilog")
    assert path == tmp_path / "verilog" / f"{CELL}.v"
    return path.read_text()


def middle(rows):
    return rows[len(rows) // 2][len(rows[0]) // 2]


def specify(text, edge="negedge"):
    paths = {(related, pin): (float(rise), float(fall)) for related, pin, rise, fall in
             re.findall(r"^\s*\((\w+) => (\w+)\) = \(([-0-9.]+), ([-0-9.]+)\);$", text, re.M)}
    checks = re.findall(rf"^\s*\$setuphold\({edge} (\w+), (\w+), ([-0-9.]+), ([-0-9.]+)\);$", text, re.M)
    return paths, checks


def set_middle(data, kind, data_rises, value):
    (entry,) = [entry for entry in data["constraints"] if entry["kind"] == kind and entry["data_rises"] == data_rises]
    entry["values_ns"][len(entry["values_ns"]) // 2] = value


# parse

def test_parse_small():
    parsed = verilog.parse(SMALL)
    assert parsed["type"] == "library"
    assert parsed["name"] == "small"
    assert parsed["attributes"]["delay_model"] == "table_lookup"
    assert parsed["attributes"]["capacitive_load_unit"] == ["1", "pf"]
    (cell,) = verilog.find(parsed, "cell", "one")
    assert cell["attributes"]["area"] == "2.5"
    (pin,) = verilog.find(cell, "pin")
    assert pin["name"] == "A"
    assert pin["attributes"]["direction"] == "input"


def test_parse_written_liberty(tmp_path):
    data = result()
    parsed = verilog.parse(library(tmp_path, data).read_text())
    assert parsed["name"] == f"knurl_{TYPICAL}"
    (cell,) = verilog.find(parsed, "cell", CELL)
    assert {pin["name"] for pin in verilog.find(cell, "pin")} == {"D", "D_N", "CK", "CK_N", "VBN", "Q", "Q_N"}
    (latch,) = verilog.find(cell, "latch")
    assert latch["attributes"] == {"enable": "CK", "data_in": "D"}


def test_middle_of_tables():
    table = {"type": "cell_rise", "attributes": {"values": ["1, 2, 3", "4, 5, 6", "7, 8, 9", "10, 11, 12"]}}
    assert verilog.middle(table) == 8.0
    line = {"type": "rise_constraint", "attributes": {"values": ["1, 2, 3, 4, 5"]}}
    assert verilog.middle(line) == 3.0


GARBLED = {
    "unclosed group": "library (x) {\n  cell (y) {\n    area : 1;\n  }\n",
    "unclosed inner group": "library (x) {\n  cell (y) {\n    area : 1;\n}\n",
    "attribute without semicolon": "library (x) {\n  cell (y) {\n    area : 1\n    dont_use : true;\n  }\n}\n",
    "last attribute without semicolon": "library (x) {\n  cell (y) {\n    area : 1\n  }\n}\n",
    "attribute cut short": "library (x) {\n  area :",
    "group name without parenthesis": "library (x) {\n  cell (y {\n  }\n}\n",
    "text after library": SMALL + "cell (z) {\n}\n",
    "stray word after library": SMALL + "junk\n",
    "starts with cell": "cell (y) {\n  area : 1;\n}\n",
    "starts with comment only": "/* nothing here */\n",
    "empty": "",
    "header without brace": "library (x)\n",
    "header cut short": "library (x",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_parse_garbled(text):
    with pytest.raises(VerilogError):
        verilog.parse(text)


# write

def test_specify_delays_are_middle_entries(tmp_path):
    data = result()
    paths, _ = specify(model(tmp_path, data))
    expected = {(arc["related"], arc["pin"]): (middle(arc["cell_rise"]), middle(arc["cell_fall"]))
                for arc in data["arcs"]}
    assert set(paths) == set(expected)
    for key, (rise, fall) in expected.items():
        assert paths[key] == pytest.approx((rise, fall), abs=5e-5), key


def test_specify_delays_follow_the_middle(tmp_path):
    data = result()
    data["arcs"][0]["cell_rise"][2][2] = 0.4321
    data["arcs"][0]["cell_fall"][2][2] = 0.3456
    data["arcs"][3]["cell_fall"][2][2] = 0.2468
    paths, _ = specify(model(tmp_path, data))
    assert paths[("D", "Q")] == (0.4321, 0.3456)
    assert paths[("CK", "Q_N")][1] == 0.2468


@pytest.mark.parametrize("rising, falling", [(0.0150, 0.0120), (0.0120, 0.0150)])
def test_setup_is_larger_middle(tmp_path, rising, falling):
    data = result()
    set_middle(data, "setup", True, rising)
    set_middle(data, "setup", False, falling)
    _, checks = specify(model(tmp_path, data))
    assert len(checks) == 1
    enable, data_pin, setup, hold = checks[0]
    assert (enable, data_pin) == ("CK", "D")
    assert float(setup) == 0.015
    assert float(hold) == -0.006


@pytest.mark.parametrize("rising, falling", [(-0.0050, -0.0030), (-0.0030, -0.0050)])
def test_hold_is_larger_middle(tmp_path, rising, falling):
    data = result()
    set_middle(data, "hold", True, rising)
    set_middle(data, "hold", False, falling)
    _, checks = specify(model(tmp_path, data))
    _, _, setup, hold = checks[0]
    assert float(hold) == -0.003
    assert float(setup) == 0.013


def test_module_ports_and_start(tmp_path):
    text = model(tmp_path, result())
    assert f"module {CELL} (D, D_N, CK, CK_N, Q, Q_N, VBN, VDD, VSS);" in text
    assert "initial state = 1'b0;" in text
    assert "assign Q = state;" in text
    assert "assign Q_N = ~state;" in text
    assert f"lib/knurl_{TYPICAL}.lib" in text


def test_cell_missing_from_library(tmp_path):
    path = library(tmp_path, result())
    with pytest.raises(VerilogError, match="other_latch"):
        verilog.write(["other_latch"], path, tmp_path / "verilog")


def test_library_file_missing(tmp_path):
    with pytest.raises(VerilogError, match="no Liberty file"):
        verilog.write([CELL], tmp_path / "lib" / "knurl_nothing.lib", tmp_path / "verilog")


def test_write_garbled_library(tmp_path):
    path = library(tmp_path, result())
    text = path.read_text()
    path.write_text(text[:text.rindex("}")])
    with pytest.raises(VerilogError, match="not closed"):
        verilog.write([CELL], path, tmp_path / "verilog")


def test_write_is_deterministic(tmp_path):
    path = library(tmp_path, result())
    (first,) = verilog.write([CELL], path, tmp_path / "first")
    (second,) = verilog.write([CELL], path, tmp_path / "second")
    assert first.read_text() == second.read_text()


# start value

def test_start_low():
    assert verilog.start_value({"Q": "vdd - 0.3", "Q_N": "vdd"}, "Q", "Q_N") == 0


def test_start_high():
    assert verilog.start_value({"Q": "vdd", "Q_N": "vdd - 0.3"}, "Q", "Q_N") == 1


def test_start_numbers():
    assert verilog.start_value({"Q": 0.9, "Q_N": 1.2}, "Q", "Q_N") == 0


@pytest.mark.parametrize("start", [{"Q": "vdd - 0.3", "Q_N": "vdd - 0.3"}, {"Q": "vdd", "Q_N": "vdd"}, {}],
                         ids=["balanced low", "balanced high", "empty"])
def test_start_rejected(start):
    with pytest.raises(VerilogError):
        verilog.start_value(start, "Q", "Q_N")


def test_start_missing_output():
    with pytest.raises(VerilogError, match="Q_N"):
        verilog.start_value({"Q": "vdd"}, "Q", "Q_N")


# flip-flop

def flip_flop_library(tmp_path, data, cell=FLIP_FLOP):
    save(tmp_path / "char", data, cell=cell)
    lef(tmp_path / "lef", cell=cell)
    return liberty.write(TYPICAL, [cell], tmp_path / "char", tmp_path / "lib", tmp_path / "lef")


def flip_flop_model(tmp_path, data, cell=FLIP_FLOP):
    (path,) = verilog.write([cell], flip_flop_library(tmp_path, data, cell), tmp_path / "verilog")
    return path.read_text()


def test_flip_flop_module(tmp_path):
    text = flip_flop_model(tmp_path, flip_flop_result())
    assert f"module {FLIP_FLOP} (D, D_N, CK, CK_N, Q, Q_N, VBN, VDD, VSS);" in text
    assert "  input D, D_N, CK, CK_N;" in text
    assert "initial state = 1'b0;" in text
    assert "  always @(posedge CK)\n    state <= D;\n" in text
    assert "always @(*)" not in text
    assert "assign Q = state;" in text and "assign Q_N = ~state;" in text


def test_flip_flop_specify(tmp_path):
    data = flip_flop_result()
    paths, checks = specify(flip_flop_model(tmp_path, data), "posedge")
    assert set(paths) == {("CK", "Q"), ("CK", "Q_N")}
    for arc in data["arcs"]:
        assert paths[("CK", arc["pin"])] == pytest.approx((middle(arc["cell_rise"]), middle(arc["cell_fall"])),
                                                          abs=5e-5)
    assert checks == [("CK", "D", "0.0540", "-0.0501")]
    _, falling = specify(flip_flop_model(tmp_path, data), "negedge")
    assert falling == []


@pytest.mark.parametrize("rising, falling", [(0.0560, 0.0530), (0.0530, 0.0560)])
def test_flip_flop_setup_is_larger_middle(tmp_path, rising, falling):
    data = flip_flop_result()
    set_middle(data, "setup", True, rising)
    set_middle(data, "setup", False, falling)
    _, checks = specify(flip_flop_model(tmp_path, data), "posedge")
    (check,) = checks
    assert float(check[2]) == 0.056
    assert float(check[3]) == -0.0501


@pytest.mark.parametrize("rising, falling", [(-0.0490, -0.0520), (-0.0520, -0.0490)])
def test_flip_flop_hold_is_larger_middle(tmp_path, rising, falling):
    data = flip_flop_result()
    set_middle(data, "hold", True, rising)
    set_middle(data, "hold", False, falling)
    _, checks = specify(flip_flop_model(tmp_path, data), "posedge")
    (check,) = checks
    assert float(check[3]) == -0.049
    assert float(check[2]) == 0.054


def edited_write(tmp_path, old, new, count=1):
    path = flip_flop_library(tmp_path, flip_flop_result())
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))
    return verilog.write([FLIP_FLOP], path, tmp_path / "verilog")


def test_flip_flop_with_mixed_check_edges_fails(tmp_path):
    with pytest.raises(VerilogError, match="hold checks on the falling clock edge"):
        edited_write(tmp_path, "timing_type : hold_rising;", "timing_type : hold_falling;")


def test_flip_flop_without_hold_fails(tmp_path):
    with pytest.raises(VerilogError, match="cml_dff has no hold check"):
        edited_write(tmp_path, "timing_type : hold_rising;", "timing_type : setup_rising;")


def test_cell_with_latch_and_ff_groups_fails(tmp_path):
    with pytest.raises(VerilogError, match="2 latch and ff groups"):
        edited_write(tmp_path, "    ff (IQ, IQN) {", '    latch (IQ, IQN) {\n      enable : "CK";\n'
                     '      data_in : "D";\n    }\n    ff (IQ, IQN) {')


def test_ff_group_without_clock_fails(tmp_path):
    with pytest.raises(VerilogError, match="ff group of cml_dff has no clocked_on"):
        edited_write(tmp_path, '      clocked_on : "CK";\n', "")


def test_cell_without_storage_group_fails(tmp_path):
    with pytest.raises(VerilogError, match="0 latch and ff groups"):
        edited_write(tmp_path, "    ff (IQ, IQN) {", "    statetable (IQ, IQN) {")


# flip-flop with two data pins ANDed

def and_flip_flop_library(tmp_path, data):
    return flip_flop_library(tmp_path, data, AND_FLIP_FLOP)


def and_flip_flop_model(tmp_path, data):
    return flip_flop_model(tmp_path, data, AND_FLIP_FLOP)


def set_pin_middle(data, pin, kind, data_rises, value):
    (entry,) = [entry for entry in data["constraints"]
                if (entry["pin"], entry["kind"], entry["data_rises"]) == (pin, kind, data_rises)]
    entry["values_ns"][len(entry["values_ns"]) // 2] = value


def test_and_flip_flop_module(tmp_path):
    text = and_flip_flop_model(tmp_path, and_flip_flop_result())
    assert f"module {AND_FLIP_FLOP} (A, A_N, B, B_N, CK, CK_N, Q, Q_N, VBN, VDD, VSS);" in text
    assert "  input A, A_N, B, B_N, CK, CK_N;" in text
    assert "  always @(posedge CK)\n    state <= (A&B);\n" in text
    assert "initial state = 1'b0;" in text


def test_and_flip_flop_specify(tmp_path):
    data = and_flip_flop_result()
    paths, checks = specify(and_flip_flop_model(tmp_path, data), "posedge")
    assert set(paths) == {("CK", "Q"), ("CK", "Q_N")}
    # each pin's window is the larger middle of its own rising and falling tables
    assert checks == [("CK", "A", "-0.0540", "0.0782"), ("CK", "B", "0.0295", "0.0099")]


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("rising, falling", [(0.0410, 0.0400), (0.0400, 0.0410)])
def test_and_flip_flop_setup_is_larger_middle_of_its_pin(tmp_path, pin, rising, falling):
    data = and_flip_flop_result()
    set_pin_middle(data, pin, "setup", True, rising)
    set_pin_middle(data, pin, "setup", False, falling)
    _, checks = specify(and_flip_flop_model(tmp_path, data), "posedge")
    found = {check[1]: float(check[2]) for check in checks}
    assert found[pin] == 0.041
    assert found["B" if pin == "A" else "A"] == {"A": 0.0295, "B": -0.054}[pin]


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("rising, falling", [(0.0110, 0.0100), (0.0100, 0.0110)])
def test_and_flip_flop_hold_is_larger_middle_of_its_pin(tmp_path, pin, rising, falling):
    data = and_flip_flop_result()
    set_pin_middle(data, pin, "hold", True, rising)
    set_pin_middle(data, pin, "hold", False, falling)
    _, checks = specify(and_flip_flop_model(tmp_path, data), "posedge")
    found = {check[1]: float(check[3]) for check in checks}
    assert found[pin] == 0.011
    assert found["B" if pin == "A" else "A"] == {"A": 0.0099, "B": 0.0782}[pin]


def and_edited_write(tmp_path, old, new, count=1):
    path = and_flip_flop_library(tmp_path, and_flip_flop_result())
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))
    return verilog.write([AND_FLIP_FLOP], path, tmp_path / "verilog")


@pytest.mark.parametrize("function, message", [
    ("(A+B)", "has no Verilog form"),
    ("(A&B", "unbalanced parentheses"),
    ("A&B)(", "unbalanced parentheses"),
    ("()", "has no Verilog form"),
])
def test_and_flip_flop_garbled_function_fails(tmp_path, function, message):
    with pytest.raises(VerilogError, match=message):
        and_edited_write(tmp_path, 'next_state : "(A&B)";', f'next_state : "{function}";')


def test_and_flip_flop_negated_function():
    assert verilog.expression("(!A&B)|(A^B)") == "(~A&B)|(A^B)"


def edited_library(tmp_path, change):
    path = and_flip_flop_library(tmp_path, and_flip_flop_result())
    text = path.read_text()
    changed = change(text)
    assert changed != text
    path.write_text(changed)
    return verilog.write([AND_FLIP_FLOP], path, tmp_path / "verilog")


def test_and_flip_flop_pin_with_two_setups_fails(tmp_path):
    # the last hold group is the pin B's
    def change(text):
        head, _, tail = text.rpartition("timing_type : hold_rising;")
        return head + "timing_type : setup_rising;" + tail

    with pytest.raises(VerilogError, match="2 setup and 0 hold checks of B"):
        edited_library(tmp_path, change)


def test_and_flip_flop_pin_without_a_port_fails(tmp_path):
    def change(text):
        return re.sub(r"    pin \(B_N\) \{.*?\n    \}\n", "", text, count=1, flags=re.S)

    with pytest.raises(VerilogError, match=r"ports \['B_N'\] are no pins"):
        edited_library(tmp_path, change)
