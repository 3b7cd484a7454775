import argparse
import json
import sys
from pathlib import Path

from knurl import config
from knurl.toggle import dynamic_least_mv
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
CHAR = ROOT / "build" / "char"
TOGGLE = ROOT / "build" / "toggle"
OUT = ROOT / "build" / "doc" / "datasheet.md"

# the point of the delay tables that the datasheet quotes
SLEW_NS = 0.12
LOAD_PF = 0.016


class DatasheetError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no result {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def at(arc, name):
    try:
        row = arc["slews_ns"].index(SLEW_NS)
        column = arc["loads_pf"].index(LOAD_PF)
    except ValueError:
        raise DatasheetError(f"arc {arc['related']} to {arc['pin']} has no point at {SLEW_NS} ns, {LOAD_PF} pF") from None
    return arc[name][row][column]


def constraint_at(entry):
    if SLEW_NS not in entry["slews_ns"]:
        raise DatasheetError(f"the {entry['kind']} table has no point at {SLEW_NS} ns")
    return entry["values_ns"][entry["slews_ns"].index(SLEW_NS)]


def figure(value, digits=3):
    return f"{value:.{digits}g}"


def pin_class(setup, pin, vdd, spec):
    low, high = (config.level(text, vdd) for text in setup.levels[pin])
    shift = round((vdd - high) * 1000)
    for name, value in spec.level_shift_mv.items():
        if abs(value - shift) < 0.5:
            return name
    raise DatasheetError(f"pin {pin} sits {shift} mV below VDD, which is no class of the spec")


def cell_section(cell, spec, char_dir, toggle_dir):
    setup = config.cell(cell)
    rows, pins = [], {}
    for corner in spec.corners:
        result = read(Path(char_dir) / cell / f"{corner.name}.json")
        toggle = read(Path(toggle_dir) / cell / f"{corner.name}.json")
        static = result["static"]
        transparent = [when for when in static["swing_mv"] if not when.startswith("!")]
        swing = min(static["swing_mv"][when] for when in transparent)
        current = max(static["cell_current_ua"][when] for when in transparent)
        data_arc = next(arc for arc in result["arcs"] if arc["type"] == "combinational"
                        and arc["sense"] == "positive_unate")
        clock_arc = next(arc for arc in result["arcs"] if arc["type"] == "rising_edge"
                         and arc["pin"] == data_arc["pin"])
        setup_values = []
        for kind in ("setup", "hold"):
            found = [constraint_at(entry) for entry in result["constraints"] if entry["kind"] == kind]
            if not found:
                raise DatasheetError(f"{cell} at {corner.name} has no {kind} table")
            setup_values.append(max(found))
        rows.append([
            corner.name,
            figure(swing),
            figure(current),
            f"{figure(at(data_arc, 'cell_rise') * 1e3)} / {figure(at(data_arc, 'cell_fall') * 1e3)}",
            f"{figure(at(clock_arc, 'cell_rise') * 1e3)} / {figure(at(clock_arc, 'cell_fall') * 1e3)}",
            f"{figure(setup_values[0] * 1e3, 2)} / {figure(setup_values[1] * 1e3, 2)}",
            figure(toggle["rate_ghz"]),
            figure(toggle["energy_fj_at_design"]) if toggle["energy_fj_at_design"] is not None else "not run",
        ])
        for pin, value in result["capacitance_pf"].items():
            pins.setdefault(pin, {})[corner.name] = value["mean"] * 1e3
    least = dynamic_least_mv()
    design = spec.toggle["design_ghz"]
    lines = [
        f"## {cell}",
        "",
        "| corner | swing (mV) | tail current (uA) | D to Q (ps), rise / fall | CK to Q (ps), rise / fall "
        f"| setup / hold (ps) | toggle rate (GHz) | energy per input cycle at {design:g} GHz (fJ) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += [
        "",
        f"Delays, setup and hold are quoted at an input slew of {SLEW_NS * 1e3:g} ps and a load of "
        f"{LOAD_PF * 1e3:g} fF on each output. The toggle rate is the top of the dividing band of two cells "
        f"as a divide-by-2 in which every output swings by {least:g} mV or more per side, the dynamic least "
        "swing of the sizing bench. The energy is that of the two cells of that divide-by-2.",
        "",
        "| pin | class | " + " | ".join(f"capacitance at {corner.name} (fF)" for corner in spec.corners) + " |",
        "|---|---|" + "---|" * len(spec.corners),
    ]
    for pin in setup.ports:
        if pin not in pins:
            continue
        kind = "bias" if pin == "VBN" else pin_class(setup, pin, spec.corners[0].vdd, spec)
        lines.append(f"| {pin} | {kind} | " + " | ".join(figure(pins[pin][corner.name]) for corner in spec.corners)
                     + " |")
    lines += [
        "",
        "| figure | run that made it |",
        "|---|---|",
        f"| swing, tail current | static states of `python3 -m knurl.characterise {cell}`, "
        f"build/char/{cell}/CORNER.json |",
        f"| delays, setup, hold, pin capacitance | arc and constraint runs of `python3 -m knurl.characterise {cell}`, "
        "the same file |",
        f"| toggle rate, energy | `python3 -m knurl.toggle {cell}`, build/toggle/{cell}/CORNER.json |",
        "",
    ]
    return lines


def write(cells, char_dir=CHAR, toggle_dir=TOGGLE, out=OUT):
    spec = cml_spec.load()
    if spec.toggle is None:
        raise DatasheetError("spec has no [toggle] table")
    lines = [
        "<!-- generated by knurl/datasheet.py from build/char and build/toggle; do not edit -->",
        "# Datasheet",
        "",
        "Each figure below is measured by ngspice on the netlist that `signoff extract` writes, with the kit's "
        "corner libraries and the replica-bias fixture of the signoff configuration on VBN. The tail current is the "
        "cell's own supply current with the latch transparent; the fixture's reference current is not in it.",
        "",
    ]
    for cell in cells:
        lines += cell_section(cell, spec, char_dir, toggle_dir)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from the characterisation and toggle runs")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--char", default=str(CHAR))
    parser.add_argument("--toggle", default=str(TOGGLE))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        print(write(args.cells, args.char, args.toggle, args.out))
    except (DatasheetError, config.ConfigError, cml_spec.SpecError) as error:
        raise SystemExit(f"datasheet: {error}")


if __name__ == "__main__":
    sys.exit(main())
