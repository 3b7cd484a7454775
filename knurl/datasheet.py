import argparse
import json
import sys
from pathlib import Path

from knurl import characterise, config, kitflop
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


def flip_flop(cell):
    try:
        return isinstance(characterise.family(cell), characterise.FlipFlop)
    except characterise.CharacteriseError as error:
        raise DatasheetError(str(error)) from None


def quantity(value):
    return figure(value) if value is not None else "not run"


def pair(arc, first, second):
    return f"{figure(at(arc, first) * 1e3)} / {figure(at(arc, second) * 1e3)}"


def arc_of(arcs, cell, corner, kind, pin, sense=None):
    for arc in arcs:
        if arc["type"] == kind and arc["pin"] == pin and (sense is None or arc["sense"] == sense):
            return arc
    raise DatasheetError(f"{cell} at {corner} has no {kind} arc to {pin}")


def toggle_figures(toggle, design, where):
    if toggle["design_ghz"] != design:
        raise DatasheetError(f"{where} gives its energy at {toggle['design_ghz']:g} GHz, not at {design:g} GHz")
    return toggle["rate_ghz"], toggle["energy_fj_at_design"]


def cml_row(cell, corner, result, toggle, design, is_flip_flop):
    static = result["static"]
    states = [when for when in static["swing_mv"] if is_flip_flop or not when.startswith("!")]
    if not states:
        raise DatasheetError(f"{cell} at {corner.name} has no static state to quote")
    swing = min(static["swing_mv"][when] for when in states)
    current = max(static["cell_current_ua"][when] for when in states)
    output = characterise.family(cell).output
    combinational = [arc for arc in result["arcs"] if arc["type"] == "combinational"]
    if is_flip_flop and combinational:
        raise DatasheetError(f"{cell} at {corner.name} has a combinational arc, which a flip-flop has not")
    clock_arc = arc_of(result["arcs"], cell, corner.name, "rising_edge", output)
    delays = [pair(clock_arc, "cell_rise", "cell_fall")]
    if not is_flip_flop:
        data_arc = arc_of(combinational, cell, corner.name, "combinational", output, "positive_unate")
        delays.insert(0, pair(data_arc, "cell_rise", "cell_fall"))
    constraints = []
    for kind in ("setup", "hold"):
        found = [constraint_at(entry) for entry in result["constraints"] if entry["kind"] == kind]
        if not found:
            raise DatasheetError(f"{cell} at {corner.name} has no {kind} table")
        constraints.append(max(found))
    rate, energy = toggle_figures(toggle, design, f"the toggle run of {cell} at {corner.name}")
    return [corner.name, figure(swing), figure(current), *delays,
            f"{figure(constraints[0] * 1e3)} / {figure(constraints[1] * 1e3)}", figure(rate),
            quantity(energy)], rate, energy


def cml_section(cell, spec, char_dir, toggle_dir):
    setup = config.cell(cell)
    is_flip_flop = flip_flop(cell)
    design = spec.toggle["design_ghz"]
    rows, pins, summary = [], {}, {"rate": {}, "energy": {}}
    for corner in spec.corners:
        paths = [Path(char_dir) / cell / f"{corner.name}.json", Path(toggle_dir) / cell / f"{corner.name}.json"]
        result, toggle = (read(path) for path in paths)
        try:
            row, rate, energy = cml_row(cell, corner, result, toggle, design, is_flip_flop)
            capacitance = {pin: value["mean"] * 1e3 for pin, value in result["capacitance_pf"].items()}
        except (KeyError, TypeError, IndexError) as error:
            raise DatasheetError(f"{paths[0]} or {paths[1]} lacks {error}") from None
        rows.append(row)
        summary["rate"][corner.name], summary["energy"][corner.name] = rate, energy
        for pin, value in capacitance.items():
            pins.setdefault(pin, {})[corner.name] = value
    least = dynamic_least_mv()
    delay_heads = ["CK to Q (ps), rise / fall"]
    if is_flip_flop:
        tail = "tail current of both latches (uA)"
        states = "every static state"
        divider = "one flip-flop with Q_N wired to D"
        energy_of = "the flip-flop, drawn from its own supply"
        edge = "rising"
    else:
        delay_heads.insert(0, "D to Q (ps), rise / fall")
        tail = "tail current (uA)"
        states = "the transparent states (CK high)"
        divider = "two latches, the slave's Q_N wired to the master's D"
        energy_of = "both latches, drawn from their own supply"
        edge = "falling"
    heads = ["corner", "swing (mV)", tail, *delay_heads, "setup / hold (ps)", "toggle rate (GHz)",
             f"energy per input cycle at {design:g} GHz (fJ)"]
    lines = [f"## {cell}", "", "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += [
        "",
        f"The swing is the least and the tail current the largest over {states}. The tail current is the "
        "cell's own supply current. "
        f"Delays, setup and hold are quoted at an input slew of {SLEW_NS * 1e3:g} ps and a load of "
        f"{LOAD_PF * 1e3:g} fF on each output, setup and hold against the {edge} edge of CK. The toggle rate is the "
        f"top of the dividing band of a divide-by-2 of {divider}, in which every output swings by {least:g} mV or "
        f"more per side, the dynamic least swing of the sizing bench. The energy per input cycle is that of "
        f"{energy_of}.",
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
    summary.update(cell=cell, divider=divider, clock="CML at the LC levels")
    return lines, summary


def kit_section(spec, toggle_dir, summaries):
    cell = kitflop.CELL
    design = spec.toggle["design_ghz"]
    rows, slews, summary = [], set(), {"rate": {}, "energy": {}}
    for corner in spec.corners:
        path = Path(toggle_dir) / cell / f"{corner.name}.json"
        toggle = read(path)
        try:
            rate, energy = toggle_figures(toggle, design, str(path))
            slews.add(toggle["clock_slew_ps"])
            passes = toggle["passes_at_design"]
        except (KeyError, TypeError) as error:
            raise DatasheetError(f"{path} lacks {error}") from None
        if not isinstance(passes, bool):
            raise DatasheetError(f"{path} gives passes_at_design as {passes!r}")
        rows.append(f"| {corner.name} | {figure(rate)} | {quantity(energy)} | {'yes' if passes else 'no'} |")
        summary["rate"][corner.name], summary["energy"][corner.name] = rate, energy
    if len(slews) != 1:
        raise DatasheetError(f"the runs of {cell} differ in clock slew: {sorted(slews)} ps")
    slew = slews.pop()
    summary.update(cell=cell, divider="one flip-flop with Q_N wired to D", clock=f"rail to rail, {slew:g} ps")
    lines = [
        f"## {cell}",
        "",
        f"The kit's flip-flop with reset is measured beside the CML cells as a divide-by-2 with Q_N wired to D and "
        f"RESET_B tied to VDD, on the netlist that `signoff extract` writes for it, starting with Q low. Its clock "
        f"is rail to rail (0 V to VDD) with a 20-80% slew of {slew:g} ps, not a CML clock. The search and its "
        f"grid are those of the CML cells. A frequency passes where, over the measured cycles, Q divides the clock "
        f"by 2 and crosses VDD/2 once after every clock edge, and comes within {kitflop.RAIL_SHARE:.0%} of VDD of "
        "each rail in every output period. The energy per input cycle is drawn from the flip-flop's own supply, "
        "which also feeds its internal clock inverters, and leaves out the clock source. It is quoted at the "
        "design frequency whether the flip-flop divides there or not.",
        "",
        f"| corner | toggle rate (GHz) | energy per input cycle at {design:g} GHz (fJ) | divides at {design:g} GHz |",
        "|---|---|---|---|",
        *rows,
        "",
        "| cell | divide-by-2 | clock | "
        + " | ".join(f"toggle rate at {corner.name} (GHz)" for corner in spec.corners) + " | "
        + " | ".join(f"energy at {design:g} GHz at {corner.name} (fJ)" for corner in spec.corners) + " |",
        "|---|---|---|" + "---|" * (2 * len(spec.corners)),
    ]
    for entry in summaries + [summary]:
        lines.append(f"| {entry['cell']} | {entry['divider']} | {entry['clock']} | "
                     + " | ".join(figure(entry["rate"][corner.name]) for corner in spec.corners) + " | "
                     + " | ".join(quantity(entry["energy"][corner.name]) for corner in spec.corners) + " |")
    lines += [
        "",
        "| figure | run that made it |",
        "|---|---|",
        f"| toggle rate, energy of {cell} | `python3 -m knurl.kitflop`, build/toggle/{cell}/CORNER.json, on the "
        f"netlist of `signoff extract signoff/knurl.toml {cell}` |",
        "| figures of the other cells | the runs named in their own sections |",
        "",
    ]
    return lines


def write(cells, char_dir=CHAR, toggle_dir=TOGGLE, out=OUT):
    spec = cml_spec.load()
    if spec.toggle is None:
        raise DatasheetError("spec has no [toggle] table")
    if len(set(cells)) != len(cells):
        raise DatasheetError(f"a cell is named twice: {' '.join(cells)}")
    sections, summaries = {}, []
    for cell in cells:
        if cell != kitflop.CELL:
            sections[cell], summary = cml_section(cell, spec, char_dir, toggle_dir)
            summaries.append(summary)
    if kitflop.CELL in cells:
        sections[kitflop.CELL] = kit_section(spec, toggle_dir, summaries)
    lines = [
        f"<!-- generated by knurl/datasheet.py (python3 -m knurl.datasheet {' '.join(cells)}) from the "
        "characterisation and toggle runs; do not edit -->",
        "# Datasheet",
        "",
        "Each figure below is measured by ngspice on the netlist that `signoff extract` writes, with the kit's "
        "corner libraries. The CML cells take their bias from the replica-bias fixture of the signoff "
        "configuration on VBN, and the fixture's reference current is in none of their figures.",
        "",
    ]
    for cell in cells:
        lines += sections[cell]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from the characterisation and toggle runs")
    parser.add_argument("cells", nargs="+", help=f"cells of the library, and {kitflop.CELL} for the kit's flip-flop")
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
