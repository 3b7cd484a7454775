import argparse
import json
import math
import re
import sys
from pathlib import Path

from knurl import characterise
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
CHAR = ROOT / "build" / "char"
OUT = ROOT / "build" / "lib"
LEF = ROOT / "build" / "lef"
LIBRARY = "knurl"


class LibertyError(Exception):
    pass


def library_name(corner):
    return f"{LIBRARY}_{corner}"


def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"value {value!r} is not finite")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, rows, first, second=None, indent="        "):
    lines = [f"{indent}{name} ({template}) {{", f"{indent}  index_1 ({index(first)});"]
    if second is not None:
        lines.append(f"{indent}  index_2 ({index(second)});")
        if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
            raise LibertyError(f"{name} table is not {len(first)} by {len(second)}")
        body = ", \\\n".join(f"{indent}    {index(row)}" for row in rows)
    else:
        if len(rows) != len(first):
            raise LibertyError(f"{name} table does not have {len(first)} values")
        body = f"{indent}    {index(rows)}"
    lines += [f"{indent}  values ( \\", body + " \\", f"{indent}  );", f"{indent}}}"]
    return lines


def lef_area(cell, lef_dir=LEF):
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"no LEF {path} to take the area from")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"{path} has no SIZE line")
    return float(match.group(1)) * float(match.group(2))


ARC_KEYS = ("pin", "related", "sense", "type", "slews_ns", "loads_pf", "cell_rise", "rise_transition", "cell_fall",
            "fall_transition", "rise_energy", "fall_energy")
CONSTRAINT_KEYS = ("kind", "data_rises", "slews_ns", "values_ns")
INPUT_ENERGY_KEYS = ("pin", "when", "slews_ns", "rise", "fall")
STATIC_KEYS = ("leakage_nw",)


def require(entry, keys, where):
    if not isinstance(entry, dict):
        raise LibertyError(f"{where} is not a table")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise LibertyError(f"{where} has no {', '.join(missing)}")


def check_result(result, cell, corner):
    where = f"characterisation of {cell} at {corner}"
    require(result, ("arcs", "constraints", "capacitance_pf", "input_energy", "static"), where)
    if result.get("cell") != cell or result.get("corner") != corner:
        raise LibertyError(f"characterisation file names {result.get('cell')} at {result.get('corner')}, "
                           f"not {cell} at {corner}")
    if not result["arcs"]:
        raise LibertyError(f"{where} holds no arc")
    for arc in result["arcs"]:
        require(arc, ARC_KEYS, f"an arc of the {where}")
    for entry in result["constraints"]:
        require(entry, CONSTRAINT_KEYS, f"a constraint of the {where}")
    for entry in result["input_energy"]:
        require(entry, INPUT_ENERGY_KEYS, f"an input energy of the {where}")
    require(result["static"], STATIC_KEYS, f"the static figures of the {where}")
    if not result["static"]["leakage_nw"]:
        raise LibertyError(f"{where} has no leakage state")


def templates(results):
    sizes, constraints, energies = set(), set(), set()
    for result in results:
        for arc in result["arcs"]:
            sizes.add((len(arc["slews_ns"]), len(arc["loads_pf"])))
        for entry in result["constraints"]:
            constraints.add(len(entry["slews_ns"]))
        for entry in result["input_energy"]:
            energies.add(len(entry["slews_ns"]))
    lines = []
    for rows, columns in sorted(sizes):
        lines += [f"  lu_table_template (delay_{rows}x{columns}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;", "  }",
                  f"  power_lut_template (energy_{rows}x{columns}) {{", "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;", "  }"]
    for count in sorted(constraints):
        lines += [f"  lu_table_template (constraint_{count}) {{", "    variable_1 : related_pin_transition;", "  }"]
    for count in sorted(energies):
        lines += [f"  power_lut_template (input_energy_{count}) {{", "    variable_1 : input_transition_time;", "  }"]
    return lines


def scaled(rows, factor):
    return [[value * factor for value in row] for row in rows]


def recipe_of(cell):
    try:
        return characterise.family(cell)
    except characterise.CharacteriseError as error:
        raise LibertyError(str(error)) from None


def check_arcs(result, recipe):
    """Exactly the arcs of the recipe: clock to both outputs, and for a latch data to both outputs."""
    expected = {(pin, recipe.clock, "rising_edge") for pin in recipe.outputs}
    if recipe.data_arc:
        expected |= {(pin, recipe.data, "combinational") for pin in recipe.outputs}
    found = [(arc["pin"], arc["related"], arc["type"]) for arc in result["arcs"]]
    for pin, related, kind in sorted(expected - set(found)):
        raise LibertyError(f"{result['cell']} has no {kind} arc from {related} to {pin}")
    for pin, related, kind in found:
        if (pin, related, kind) not in expected:
            raise LibertyError(f"{result['cell']} has a {kind} arc from {related} to {pin}, which its recipe lacks")
    if len(found) != len(set(found)):
        raise LibertyError(f"{result['cell']} holds an arc twice")


def constraint_pin(entry, recipe):
    """The data pin of a constraint entry; an entry written before pins were named belongs to the
    recipe's only data pin."""
    pin = entry.get("pin")
    if pin is None and len(recipe.data_pins) > 1:
        raise LibertyError(f"a {entry['kind']} search of {recipe.name} names no data pin, and it has "
                           f"{' and '.join(recipe.data_pins)}")
    pin = recipe.data_pins[0] if pin is None else pin
    if pin not in recipe.data_pins:
        raise LibertyError(f"a {entry['kind']} search of {recipe.name} names {pin}, which is no data pin of it")
    return pin


def cell_group(result, area):
    cell = result["cell"]
    recipe = recipe_of(cell)
    check_arcs(result, recipe)
    constraints = [(constraint_pin(entry, recipe), entry) for entry in result["constraints"]]
    leakage = result["static"]["leakage_nw"]
    clock, data, true_out = recipe.clock, recipe.data, recipe.output
    # constraints are taken against the clock edge that leaves the idle level: a latch closes, a flip-flop takes data
    edge = "falling" if recipe.idle else "rising"
    slews_max = max(max(arc["slews_ns"]) for arc in result["arcs"])
    loads_max = max(max(arc["loads_pf"]) for arc in result["arcs"])
    lines = [f"  cell ({cell}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};"]
    for when, value in sorted(leakage.items()):
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(value)};", "    }"]
    if isinstance(recipe, characterise.FlipFlop):
        lines += ["    ff (IQ, IQN) {", f'      next_state : "{recipe.next_state}";', f'      clocked_on : "{clock}";',
                  "    }"]
    else:
        lines += ["    latch (IQ, IQN) {", f'      enable : "{clock}";', f'      data_in : "{data}";', "    }"]

    capacitance = result["capacitance_pf"]
    inputs = [name for pin in recipe.inputs for name in (pin, f"{pin}_N")]
    for pin in inputs + ["VBN"]:
        if pin not in capacitance:
            raise LibertyError(f"{cell} has no capacitance for pin {pin}")
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {number(capacitance[pin]['mean'])};"]
        if pin == "VBN":
            lines.append("    }")
            continue
        lines.append(f"      max_transition : {number(slews_max)};")
        if pin == clock:
            lines.append("      clock : true;")
        for entry in result["input_energy"]:
            if entry["pin"] != pin:
                continue
            count = len(entry["slews_ns"])
            lines += ["      internal_power () {", f'        when : "{entry["when"]}";']
            lines += table("rise_power", f"input_energy_{count}", [value * 1e-3 for value in entry["rise"]],
                           entry["slews_ns"])
            lines += table("fall_power", f"input_energy_{count}", [value * 1e-3 for value in entry["fall"]],
                           entry["slews_ns"])
            lines.append("      }")
        if pin in recipe.data_pins:
            for kind in ("setup", "hold"):
                found = [entry for named, entry in constraints if named == pin and entry["kind"] == kind]
                if sorted(entry["data_rises"] for entry in found) != [False, True]:
                    raise LibertyError(f"{cell} lacks a rising or falling {kind} search of {pin}, or has one twice")
                found = {entry["data_rises"]: entry for entry in found}
                count = len(found[True]["slews_ns"])
                lines += ["      timing () {", f'        related_pin : "{clock}";',
                          f"        timing_type : {kind}_{edge};"]
                lines += table("rise_constraint", f"constraint_{count}", found[True]["values_ns"],
                               found[True]["slews_ns"])
                lines += table("fall_constraint", f"constraint_{count}", found[False]["values_ns"],
                               found[False]["slews_ns"])
                lines.append("      }")
        lines.append("    }")

    for pin in (true_out, f"{true_out}_N"):
        function = "IQ" if pin == true_out else "IQN"
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                  f"      max_capacitance : {number(loads_max)};"]
        for arc in (arc for arc in result["arcs"] if arc["pin"] == pin):
            size = f"{len(arc['slews_ns'])}x{len(arc['loads_pf'])}"
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                      f"        timing_sense : {arc['sense']};", f"        timing_type : {arc['type']};"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(name, f"delay_{size}", arc[name], arc["slews_ns"], arc["loads_pf"])
            lines.append("      }")
        # the pair's supply energy is carried once, by the true output
        if pin == true_out:
            for arc in (arc for arc in result["arcs"] if arc["pin"] == pin):
                size = f"{len(arc['slews_ns'])}x{len(arc['loads_pf'])}"
                lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
                lines += table("rise_power", f"energy_{size}", scaled(arc["rise_energy"], 1e-3), arc["slews_ns"],
                               arc["loads_pf"])
                lines += table("fall_power", f"energy_{size}", scaled(arc["fall_energy"], 1e-3), arc["slews_ns"],
                               arc["loads_pf"])
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(corner_name, cells, char_dir=CHAR, out_dir=OUT, lef_dir=LEF):
    corner = cml_spec.load().corner(corner_name)
    results = []
    for cell in cells:
        path = Path(char_dir) / cell / f"{corner_name}.json"
        if not path.is_file():
            raise LibertyError(f"no characterisation {path}; run knurl.characterise first")
        try:
            result = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path} is not JSON: {error}") from None
        check_result(result, cell, corner_name)
        results.append(result)
    name = library_name(corner_name)
    lines = [
        f"/* generated by knurl/liberty.py from the characterisation of {', '.join(cells)} at {corner_name} */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        "  capacitive_load_unit (1, pf);",
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({corner_name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner_name};",
    ]
    lines += templates(results)
    for result in results:
        lines += cell_group(result, lef_area(result["cell"], lef_dir))
    lines += ["}", ""]
    path = Path(out_dir) / f"{name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write one Liberty library per corner from the characterisation")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--char", default=str(CHAR))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--lef", default=str(LEF))
    args = parser.parse_args(argv)
    try:
        corners = args.corner or [corner.name for corner in cml_spec.load().corners]
        for corner in corners:
            print(write(corner, args.cells, args.char, args.out, args.lef))
    except (LibertyError, cml_spec.SpecError) as error:
        raise SystemExit(f"liberty: {error}")


if __name__ == "__main__":
    sys.exit(main())
