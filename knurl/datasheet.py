import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from knurl import characterise, config, dcbench, kitflop, lef
from knurl.toggle import dynamic_least_mv, runs
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
CHAR = ROOT / "build" / "char"
TOGGLE = ROOT / "build" / "toggle"
DC = ROOT / "build" / "dc"
GDS = ROOT / "build" / "gds"
KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
SIZE_LINE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")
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


def run_figures(cell, toggle, design, where):
    """Rate and energy of each divide-by-2 run of a cell, in the order of its fed pins."""
    pins = runs(cell)
    if pins == (None,):
        return [toggle_figures(toggle, design, where)]
    table = toggle.get("runs") if isinstance(toggle, dict) else None
    if not isinstance(table, dict):
        raise DatasheetError(f"{where} holds no runs")
    missing = [pin for pin in pins if pin not in table]
    if missing:
        raise DatasheetError(f"{where} has no run with Q_N on {' '.join(missing)}")
    figures = []
    for pin in pins:
        if table[pin].get("fed") != pin:
            raise DatasheetError(f"the run under {pin} in {where} is fed on {table[pin].get('fed')!r}")
        figures.append(toggle_figures(table[pin], design, f"{where} with Q_N on {pin}"))
    return figures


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
    found = run_figures(cell, toggle, design, f"the toggle run of {cell} at {corner.name}")
    return [corner.name, figure(swing), figure(current), *delays,
            f"{figure(constraints[0] * 1e3)} / {figure(constraints[1] * 1e3)}",
            *(figure(rate) for rate, _ in found), *(quantity(energy) for _, energy in found)], found


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DatasheetError(f"{where} is {value!r}, not a positive number")
    return float(value)


def dc_figures(cell, corner, dc_dir):
    """Currents of the cell's DC bench at one corner: the latch tails, the clock buffer and the whole cell."""
    path = Path(dc_dir) / cell / f"{corner.name}.json"
    data = read(path)
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict):
        raise DatasheetError(f"{path} holds no figures")
    if data.get("cell") != cell or data.get("case") != corner.name:
        raise DatasheetError(f"{path} is the run of {data.get('cell')!r} at {data.get('case')!r}, "
                             f"not of {cell} at {corner.name}")
    parts = dcbench.SUPPLY_PARTS[cell]
    figures = {}
    for name in parts + ("cell_ua",):
        if name not in data["figures"]:
            raise DatasheetError(f"{path} has no figure {name}")
        figures[name] = positive(data["figures"][name], f"{name} in {path}")
    try:
        dcbench.supply_split(figures, parts)
    except dcbench.BenchError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return figures


def dc_rows(cell, spec, dc_dir):
    if cell not in dcbench.SUPPLY_PARTS:
        raise DatasheetError(f"the DC bench names no supply parts of {cell}")
    tails = [name for name in dcbench.SUPPLY_PARTS[cell] if name != "buffer_ua"]
    heads = {"tail_ua": "latch tail (uA)", "tail_master_ua": "master tail (uA)", "tail_slave_ua": "slave tail (uA)"}
    lines = ["| corner | clock buffer (uA) | " + " | ".join(heads[name] for name in tails)
             + " | cell supply (uA) | clock buffer share of the supply |",
             "|---|---|" + "---|" * len(tails) + "---|---|"]
    for corner in spec.corners:
        figures = dc_figures(cell, corner, dc_dir)
        buffer, supply = figures["buffer_ua"], figures["cell_ua"]
        lines.append(f"| {corner.name} | {figure(buffer)} | "
                     + " | ".join(figure(figures[name]) for name in tails)
                     + f" | {figure(supply)} | {buffer / supply:.0%} |")
    return lines


def cml_section(cell, spec, char_dir, toggle_dir, dc_dir=DC):
    setup = config.cell(cell)
    is_flip_flop = flip_flop(cell)
    design = spec.toggle["design_ghz"]
    fed = runs(cell)
    rows, pins, summaries = [], {}, [{"rate": {}, "energy": {}} for _ in fed]
    for corner in spec.corners:
        paths = [Path(char_dir) / cell / f"{corner.name}.json", Path(toggle_dir) / cell / f"{corner.name}.json"]
        result, toggle = (read(path) for path in paths)
        try:
            row, found = cml_row(cell, corner, result, toggle, design, is_flip_flop)
            capacitance = {pin: value["mean"] * 1e3 for pin, value in result["capacitance_pf"].items()}
        except (KeyError, TypeError, IndexError, AttributeError) as error:
            raise DatasheetError(f"{paths[0]} or {paths[1]} lacks {error}") from None
        rows.append(row)
        for summary, (rate, energy) in zip(summaries, found):
            summary["rate"][corner.name], summary["energy"][corner.name] = rate, energy
        for pin, value in capacitance.items():
            pins.setdefault(pin, {})[corner.name] = value
    least = dynamic_least_mv()
    clock = pin_class(setup, "CK", spec.corners[0].vdd, spec)
    delay_heads = ["CK to Q (ps), rise / fall"]
    held = ""
    if is_flip_flop:
        tail_parts = "the tails of both latches"
        states = "every static state"
        divider = "one flip-flop with Q_N wired to D"
        energy_of = "the flip-flop, drawn from its own supply"
        edge = "rising"
    else:
        delay_heads.insert(0, "D to Q (ps), rise / fall")
        tail_parts = "the latch's tail"
        states = "the transparent states (CK high)"
        divider = "two latches, the slave's Q_N wired to the master's D"
        energy_of = "both latches, drawn from their own supply"
        edge = "falling"
    dividers = [divider]
    rate_heads = ["toggle rate (GHz)"]
    energy_heads = [f"energy per input cycle at {design:g} GHz (fJ)"]
    if fed != (None,):
        dividers = [f"one flip-flop with Q_N wired to {pin}, {' '.join(other for other in fed if other != pin)} "
                    "held high" for pin in fed]
        divider = ", and of ".join(dividers)
        rate_heads = [f"toggle rate, Q_N on {pin} (GHz)" for pin in fed]
        energy_heads = [f"energy per input cycle at {design:g} GHz, Q_N on {pin} (fJ)" for pin in fed]
        vdd = spec.corners[0].vdd
        high = config.level(setup.levels[fed[0]][1], vdd)
        low = config.level(setup.levels[f"{fed[0]}_N"][0], vdd)
        shift = round((vdd - high) * 1000)
        held = (f"Each run holds the other data pair high at its {pin_class(setup, fed[0], vdd, spec)} levels, the "
                f"true pin {f'{shift:g} mV below VDD' if shift else 'at VDD'} and the complement "
                f"{round((vdd - low) * 1000):g} mV below VDD. ")
    heads = ["corner", "swing (mV)", "supply current (uA)", *delay_heads, "setup / hold (ps)", *rate_heads,
             *energy_heads]
    lines = [f"## {cell}", "", "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += [
        "",
        f"The swing is the least and the supply current the largest over {states}. The supply current is the "
        "cell's own, its clock buffer included. "
        f"Delays, setup and hold are quoted at an input slew of {SLEW_NS * 1e3:g} ps and a load of "
        f"{LOAD_PF * 1e3:g} fF on each output, setup and hold against the {edge} edge of CK. The toggle rate is the "
        f"top of the dividing band of a divide-by-2 of {divider}, in which every output swings by {least:g} mV or "
        f"more per side, the dynamic least swing of the sizing bench. {held}The energy per input cycle is that of "
        f"{energy_of}.",
        "",
        f"CK and CK_N are {clock} pins. The cell's own clock buffer, a CML stage whose loads hang from a "
        "common-mode node, makes the LC levels of the clock pairs inside the cell. The table below splits the "
        f"supply current between the buffer and {tail_parts} at the operating point of the DC bench, with both "
        "clock pins at their crossing. Each part is read from copies of its own resistors, and the parts add up "
        f"to the cell's supply current within {dcbench.SPLIT_SHARE:.0%}.",
        "",
        *dc_rows(cell, spec, dc_dir),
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
        f"| swing, supply current | static states of `python3 -m knurl.characterise {cell}`, "
        f"build/char/{cell}/CORNER.json |",
        f"| delays, setup, hold, pin capacitance | arc and constraint runs of `python3 -m knurl.characterise {cell}`, "
        "the same file |",
        f"| toggle rate, energy | `python3 -m knurl.toggle {cell}`, build/toggle/{cell}/CORNER.json"
        + (", one search per run" if fed != (None,) else "") + " |",
        f"| clock buffer, tail and supply currents of the DC bench | `python3 -m knurl.dcbench {cell}`, "
        f"build/dc/{cell}/CORNER.json |",
        "",
    ]
    for summary, text in zip(summaries, dividers):
        summary.update(cell=cell, divider=text, clock=f"CML at the {clock} levels")
    return lines, summaries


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


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the kit's standard-cell LEF cannot be found")
    return Path(root) / KIT_LEF


def kit_size(cell, path):
    """Width and height of a kit cell, from the SIZE line of its MACRO in the kit's LEF."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no kit LEF {path}")
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = SIZE_LINE.match(line)
            try:
                width, height = (float(match.group(index)) for index in (1, 2))
            except (AttributeError, ValueError):
                raise DatasheetError(f"{path}:{number} is not a SIZE line of the form 'SIZE W BY H ;': "
                                     f"{line.strip()!r}") from None
            return (positive(width, f"the width of {cell} in {path}"),
                    positive(height, f"the height of {cell} in {path}"))
    if not inside:
        raise DatasheetError(f"{path} has no MACRO {cell}")
    raise DatasheetError(f"MACRO {cell} of {path} has no SIZE line")


def drawn_size(cell, gds_dir):
    """Width and height of the prBoundary rectangle of a cell's GDS."""
    path = Path(gds_dir) / f"{cell}.gds"
    try:
        boundary = lef.layer_polygons(lef.read_cell(path, cell), "prBoundary.boundary")
    except lef.LefError as error:
        raise DatasheetError(str(error)) from None
    if len(boundary) != 1:
        raise DatasheetError(f"{path} holds {len(boundary)} prBoundary shapes in {cell}, not one")
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    if len(boundary[0].points) != 4 or not math.isclose(boundary[0].area(), (x1 - x0) * (y1 - y0), rel_tol=1e-9):
        raise DatasheetError(f"the prBoundary of {cell} in {path} is not a rectangle")
    return positive(x1 - x0, f"the width of {cell} in {path}"), positive(y1 - y0, f"the height of {cell} in {path}")


def length(value):
    return f"{round(value, 3):g}"


def size_section(cells, gds_dir, lef_path=None):
    kit_flop = kitflop.CELL
    kit_width, kit_height = kit_size(kit_flop, lef_path or kit_lef())
    rows = []
    for cell in cells:
        if cell != kit_flop:
            width, height = drawn_size(cell, gds_dir)
            rows.append((cell, width, height, f"prBoundary (189/4) of build/gds/{cell}.gds"))
    rows.append((kit_flop, kit_width, kit_height, f"SIZE of MACRO {kit_flop} in {lef_path or f'$PDK_ROOT/{KIT_LEF}'}"))
    lines = [
        "## Cell size",
        "",
        f"Width and height are those of each cell's placement boundary, and each width is also given as a "
        f"multiple of the width of {kit_flop}. Note that the CML cells and the kit's cells differ in height, so "
        "the area is the figure to compare.",
        "",
        f"| cell | width (um) | height (um) | area (um2) | width / width of {kit_flop} | source |",
        "|---|---|---|---|---|---|",
    ]
    for cell, width, height, source in rows:
        lines.append(f"| {cell} | {length(width)} | {length(height)} | {width * height:.1f} | "
                     f"{width / kit_width:.2f} | {source} |")
    return lines + [""]


def write(cells, char_dir=CHAR, toggle_dir=TOGGLE, out=OUT, dc_dir=DC, gds_dir=GDS, lef_path=None):
    spec = cml_spec.load()
    if spec.toggle is None:
        raise DatasheetError("spec has no [toggle] table")
    if len(set(cells)) != len(cells):
        raise DatasheetError(f"a cell is named twice: {' '.join(cells)}")
    sections, summaries = {}, []
    for cell in cells:
        if cell != kitflop.CELL:
            sections[cell], found = cml_section(cell, spec, char_dir, toggle_dir, dc_dir)
            summaries.extend(found)
    if kitflop.CELL in cells:
        sections[kitflop.CELL] = kit_section(spec, toggle_dir, summaries)
    sizes = size_section(cells, gds_dir, lef_path)
    lines = [
        f"<!-- generated by knurl/datasheet.py (python3 -m knurl.datasheet {' '.join(cells)}) from the "
        "characterisation, toggle and DC bench runs, the cells' GDS and the kit's LEF; do not edit -->",
        "# Datasheet",
        "",
        "Each electrical figure below is measured by ngspice on the netlist that `signoff extract` writes, with "
        "the kit's corner libraries. The CML cells take their bias from the replica-bias fixture of the signoff "
        "configuration on VBN, and the fixture's reference current is in none of their figures.",
        "",
        *sizes,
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
    parser.add_argument("--dc", default=str(DC))
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--kit-lef", default=None, help="the kit's standard-cell LEF (default: under PDK_ROOT)")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        print(write(args.cells, args.char, args.toggle, args.out, args.dc, args.gds, args.kit_lef))
    except (DatasheetError, config.ConfigError, cml_spec.SpecError) as error:
        raise SystemExit(f"datasheet: {error}")


if __name__ == "__main__":
    sys.exit(main())
