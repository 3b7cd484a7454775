import argparse
import re
import sys
from pathlib import Path

from knurl import config

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "build" / "lib" / "knurl_typ_1p20V_25C.lib"
OUT = ROOT / "build" / "verilog"


class VerilogError(Exception):
    pass


def parse(text):
    """Groups and attributes of a Liberty file as nested dictionaries.

    A group is {"type", "name", "attributes", "groups"}. Only the forms that knurl/liberty.py
    writes are read; anything else fails.
    """
    position = 0
    words = re.findall(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.sub(r"/\*.*?\*/", " ",
                                                                               text.replace("\\\n", " "), flags=re.S))

    def group(kind, name):
        nonlocal position
        node = {"type": kind, "name": name, "attributes": {}, "groups": []}
        while position < len(words):
            word = words[position]
            if word == "}":
                position += 1
                return node
            if position + 1 >= len(words):
                break
            following = words[position + 1]
            if following == ":":
                if position + 3 >= len(words) or words[position + 3] != ";":
                    raise VerilogError(f"attribute {word} is not closed by ';'")
                value = words[position + 2]
                node["attributes"][word] = value.strip('"')
                position += 4
            elif following == "(":
                if ")" not in words[position:]:
                    raise VerilogError(f"{word} ( is never closed")
                end = words.index(")", position)
                if "{" in words[position:end] or "}" in words[position:end]:
                    raise VerilogError(f"{word} ( holds a brace before its ')'")
                arguments = [item.strip('"') for item in words[position + 2:end] if item != ","]
                position = end + 1
                if position < len(words) and words[position] == "{":
                    position += 1
                    node["groups"].append(group(word, arguments[0] if arguments else ""))
                elif position < len(words) and words[position] == ";":
                    position += 1
                    node["attributes"][word] = arguments
                else:
                    raise VerilogError(f"{word} (...) is followed by {words[position] if position < len(words) else 'nothing'}")
            else:
                raise VerilogError(f"cannot read Liberty near {' '.join(words[position:position + 4])}")
        raise VerilogError(f"group {kind} ({name}) is not closed")

    if len(words) < 5 or words[0] != "library" or words[1] != "(" or words[3] != ")" or words[4] != "{":
        raise VerilogError("the file does not start with a library group")
    position = 5
    library = group("library", words[2].strip('"'))
    if position != len(words):
        raise VerilogError("text follows the library group")
    return library


def values(node):
    rows = node["attributes"].get("values")
    if rows is None:
        raise VerilogError(f"table {node['type']} has no values")
    return [[float(item) for item in row.split(",")] for row in rows]


def middle(node):
    """The table's value at its middle index point."""
    rows = values(node)
    row = rows[len(rows) // 2]
    return row[len(row) // 2] if len(rows) > 1 else rows[0][len(rows[0]) // 2]


def find(node, kind, name=None):
    return [child for child in node["groups"] if child["type"] == kind and (name is None or child["name"] == name)]


def delays(cell):
    """Specify entries of a cell: path delays from the middle of the tables, constraints likewise."""
    paths, checks = [], []
    for pin in find(cell, "pin"):
        for timing in find(pin, "timing"):
            kind = timing["attributes"].get("timing_type", "combinational")
            related = timing["attributes"].get("related_pin")
            if related is None:
                raise VerilogError(f"a timing group of pin {pin['name']} has no related_pin")
            tables = {child["type"]: child for child in timing["groups"]}
            if kind in ("combinational", "rising_edge"):
                if "cell_rise" not in tables or "cell_fall" not in tables:
                    raise VerilogError(f"arc {related} to {pin['name']} lacks cell_rise or cell_fall")
                paths.append((related, pin["name"], middle(tables["cell_rise"]), middle(tables["cell_fall"])))
            elif kind in ("setup_falling", "hold_falling", "setup_rising", "hold_rising"):
                found = [middle(tables[name]) for name in ("rise_constraint", "fall_constraint") if name in tables]
                if not found:
                    raise VerilogError(f"{kind} of {pin['name']} has no constraint table")
                check, edge = kind.split("_")
                checks.append((check, pin["name"], related, max(found), edge))
            else:
                raise VerilogError(f"timing type {kind} of {pin['name']} has no Verilog form here")
    return paths, checks


def expression(text):
    """A Liberty function of pins as a Verilog expression: names, parentheses, !, &, | and ^ alone."""
    if not re.fullmatch(r"[\sA-Za-z0-9_()!&|^]+", text) or not re.search(r"[A-Za-z_]", text):
        raise VerilogError(f"function {text!r} has no Verilog form here")
    depth = 0
    for character in text:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            break
    if depth != 0:
        raise VerilogError(f"function {text!r} has unbalanced parentheses")
    return text.replace("!", "~")


def storage(cell_name, cell):
    """Clock, data and the always block of the cell's one latch or ff group."""
    groups = find(cell, "latch") + find(cell, "ff")
    if len(groups) != 1:
        raise VerilogError(f"{cell_name} has {len(groups)} latch and ff groups; one is modelled here")
    group = groups[0]
    names = {"latch": ("enable", "data_in"), "ff": ("clocked_on", "next_state")}[group["type"]]
    missing = [name for name in names if name not in group["attributes"]]
    if missing:
        raise VerilogError(f"the {group['type']} group of {cell_name} has no {', '.join(missing)}")
    clock, data = (group["attributes"][name] for name in names)
    data = expression(data)
    if group["type"] == "latch":
        return clock, data, "falling", ["  always @(*)", f"    if ({clock})", f"      state = {data};"]
    return clock, data, "rising", [f"  always @(posedge {clock})", f"    state <= {data};"]


def module_text(cell_name, cell, setup, library_path):
    pins = find(cell, "pin")
    directions = {pin["name"]: pin["attributes"].get("direction") for pin in pins}
    clock, data, edge, body = storage(cell_name, cell)
    true_out = next(pin["name"] for pin in pins if pin["attributes"].get("function") == "IQ")
    false_out = next(pin["name"] for pin in pins if pin["attributes"].get("function") == "IQN")
    ports = list(setup.ports)
    missing = [name for name in directions if name not in ports]
    if missing:
        raise VerilogError(f"{cell_name} pins {missing} have no place in the module")
    unknown = [name for name in ports if name not in directions and name not in ("VDD", "VSS")]
    if unknown:
        raise VerilogError(f"{cell_name} ports {unknown} are no pins of its Liberty cell")
    inputs = [name for name, direction in directions.items() if direction == "input" and name != "VBN"]
    initial = start_value(setup.start, true_out, false_out)
    paths, checks = delays(cell)
    for kind in ("setup", "hold"):
        edges = {check_edge for check, _, _, _, check_edge in checks if check == kind}
        if not edges:
            raise VerilogError(f"{cell_name} has no {kind} check")
        if edges != {edge}:
            raise VerilogError(f"{cell_name} has {kind} checks on the {' and '.join(sorted(edges))} clock edge, "
                               f"not on the {edge} one only")
    constrained = list(dict.fromkeys(pin for _, pin, _, _, _ in checks))
    windows = {}
    for pin in constrained:
        found = {kind: [value for check, named, _, value, _ in checks if check == kind and named == pin]
                 for kind in ("setup", "hold")}
        if [len(values) for values in found.values()] != [1, 1]:
            raise VerilogError(f"{cell_name} has {len(found['setup'])} setup and {len(found['hold'])} hold checks "
                               f"of {pin}, not one of each")
        windows[pin] = (found["setup"][0], found["hold"][0])
    lines = [
        f"// generated by knurl/verilog.py from {library_path}; each pair is one bit",
        "`timescale 1ns / 1ps",
        f"module {cell_name} ({', '.join(ports)});",
        f"  input {', '.join(inputs)};",
        f"  output {true_out}, {false_out};",
        "  input VBN;",
        "  inout VDD, VSS;",
        "",
        "  reg state;",
        f"  initial state = 1'b{initial};",
        "",
    ] + body + [
        "",
        f"  assign {true_out} = state;",
        f"  assign {false_out} = ~state;",
        "",
        "  specify",
    ]
    for related, pin, rise, fall in paths:
        lines.append(f"    ({related} => {pin}) = ({rise:.4f}, {fall:.4f});")
    sense = "posedge" if edge == "rising" else "negedge"
    for pin, (setup_value, hold_value) in windows.items():
        lines.append(f"    $setuphold({sense} {clock}, {pin}, {setup_value:.4f}, {hold_value:.4f});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def start_value(start, true_out, false_out):
    """The state that the signoff start levels describe: 1 where the true output starts higher."""
    if not start:
        raise VerilogError("the cell has no start state in the signoff configuration")
    try:
        high = config.level(start[true_out], 1.0)
        low = config.level(start[false_out], 1.0)
    except KeyError as error:
        raise VerilogError(f"the start state names no level for {error}") from None
    if high == low:
        raise VerilogError("the start state leaves the pair balanced")
    return 1 if high > low else 0


def write(cells, library=LIB, out_dir=OUT):
    library = Path(library)
    if not library.is_file():
        raise VerilogError(f"no Liberty file {library}")
    parsed = parse(library.read_text())
    written = []
    for cell_name in cells:
        found = find(parsed, "cell", cell_name)
        if len(found) != 1:
            raise VerilogError(f"{library} holds {len(found)} cells named {cell_name}")
        text = module_text(cell_name, found[0], config.cell(cell_name), f"lib/{library.name}")
        path = Path(out_dir) / f"{cell_name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="write Verilog models whose specify delays come from Liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default=str(LIB))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        for path in write(args.cells, args.lib, args.out):
            print(path)
    except (VerilogError, config.ConfigError) as error:
        raise SystemExit(f"verilog: {error}")


if __name__ == "__main__":
    sys.exit(main())
