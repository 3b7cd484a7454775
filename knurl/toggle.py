import argparse
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from knurl import characterise, config, dcbench, driver, measure, ngspice
from knurl import spec as cml_spec
from knurl.benchdeck import DeckError, corner_arguments, fixture_lines, save

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "toggle"
CLOCK_STAGE = "knurl_clock_stage"

# columns of the waveform file after time
COLUMNS = ["ck", "ck_n", "m", "m_n", "q", "q_n", "i_cells"]

# flip-flops with more than one data pin, and the pins that Q_N drives, one run each. The other data
# pins of a run are held at their high level, so that the master passes the fed pin alone.
FED_PINS = {"cml_dffand": ("A", "B")}


class ToggleError(Exception):
    pass


def settings():
    spec = cml_spec.load()
    if spec.toggle is None:
        raise ToggleError("spec has no [toggle] table")
    return spec, spec.toggle


def pin_classes(cell, path=None):
    """Pin classes of a cell from [sizing.classes] of the specification."""
    path = Path(path or cml_spec.SPEC)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ToggleError(f"cannot read {path}: {error}") from None
    classes = data.get("sizing", {}).get("classes", {}).get(cell)
    if not isinstance(classes, dict):
        raise ToggleError(f"{path} gives no [sizing.classes] entry for {cell}")
    return classes


def feedback_check(cell, path=None, pin="D"):
    """Q_N may drive a data pin directly only where that pin and Q are of one pin class."""
    classes = pin_classes(cell, path)
    if pin not in classes or "Q" not in classes:
        raise ToggleError(f"[sizing.classes] of {cell} does not name both {pin} and Q")
    if classes[pin] != classes["Q"]:
        raise ToggleError(f"{cell} takes {pin} at {classes[pin]} and drives Q at {classes['Q']}, so Q_N cannot "
                          f"drive {pin} without a level shift")
    return classes[pin]


def data_pins(cell):
    """Data pins of a flip-flop, or None for a latch."""
    if cell in FED_PINS:
        return FED_PINS[cell]
    recipe = characterise.family(cell)
    return (recipe.data,) if isinstance(recipe, characterise.FlipFlop) else None


def runs(cell):
    """Fed pin of each divide-by-2 run of a cell; a cell with one data pin has one run, named None."""
    return FED_PINS.get(cell, (None,))


def fed_pin(cell, fed):
    """The data pin that Q_N drives in a run of a flip-flop."""
    pins = data_pins(cell)
    if fed is None and len(pins) == 1:
        return pins[0]
    if fed not in pins:
        raise ToggleError(f"{cell} divides with Q_N on one of {' '.join(pins)}, not on {fed}")
    return fed


def title(cell, fed):
    if fed is None:
        return cell
    held = [pin for pin in FED_PINS[cell] if pin != fed]
    return f"{cell} with Q_N on {fed} and {' '.join(held)} high"


def divider_deck(cell, corner, frequency, setup, netlist, includes, fixture_nodes, least_vdd_swing, plan,
                 fed=None):
    """A divide-by-2, clocked through a CML buffer stage with a common-mode shift.

    The buffer stage is driven by an ideal square wave at the L1 levels and shifts its output by
    the CK pins' shift below VDD, so the clock at the cells is the slew-limited output of a CML
    stage at the CK pins' levels, which are L1 now that each cell buffers its own clock. A latch cell makes the
    divider from two copies: the master is transparent while the clock is low, and its data is
    the slave's complement output. A flip-flop makes it alone, with Q_N wired to D, or to the data
    pin fed, every other data pin held at its high level.
    """
    flip_flop = data_pins(cell) is not None
    if not flip_flop and fed is not None:
        raise ToggleError(f"{cell} divides as a latch pair and takes no fed pin")
    data = fed_pin(cell, fed) if flip_flop else "D"
    period = 1 / frequency
    vdd = corner.vdd
    low = config.level(setup.levels[data][0], vdd)
    high = config.level(setup.levels[data][1], vdd)
    shift = vdd - config.level(setup.levels["CK"][1], vdd)
    i0 = cml_spec.load().i0_ua * 1e-6
    edge = plan["clock_edge_ps"] * 1e-12
    cycles = plan["settle_cycles"] + plan["measure_cycles"]
    stop = cycles * period
    swing = least_vdd_swing
    lines = [f"* {cell} divide-by-2 at {corner.name}, {frequency * 1e-9:.6g} GHz"] + ngspice.header(corner)
    lines += [f".include {Path(path).resolve()}" for path in includes + [netlist]]
    lines += [driver.stage_subckt(CLOCK_STAGE, shift / i0)]
    lines += ["vvss vss 0 0", f"vfix fix 0 {vdd:g}", f"vbuf buf 0 {vdd:g}", f"vcells cells 0 {vdd:g}"]
    lines += fixture_lines(setup, "fix")
    half = period / 2
    lines += [
        f"vin in 0 pulse({low:g} {high:g} {half:.6e} {edge:.4e} {edge:.4e} {half - edge:.6e} {period:.6e})",
        f"vin_n in_n 0 pulse({high:g} {low:g} {half:.6e} {edge:.4e} {edge:.4e} {half - edge:.6e} {period:.6e})",
        f"xclock in in_n ck ck_n vbn buf vss {CLOCK_STAGE}",
    ]
    if flip_flop:
        level = feedback_check(cell, pin=data)
        nets = {data: "q_n", f"{data}_N": "q", "CK": "ck", "CK_N": "ck_n", "Q": "q", "Q_N": "q_n", "VBN": "vbn",
                "VDD": "cells", "VSS": "vss"}
        lines.append(f"* {data} and Q are both {level} pins, so Q_N drives {data} and Q drives {data}_N with no "
                     "level shift")
        for pin in data_pins(cell):
            if pin != data:
                held = config.level(setup.levels[pin][1], vdd)
                held_n = config.level(setup.levels[f"{pin}_N"][0], vdd)
                nets[pin], nets[f"{pin}_N"] = f"hold_{pin.lower()}", f"hold_{pin.lower()}_n"
                lines += [f"* {pin} held high, so the master passes {data}",
                          f"vhold_{pin.lower()} hold_{pin.lower()} 0 {held:g}",
                          f"vhold_{pin.lower()}_n hold_{pin.lower()}_n 0 {held_n:g}"]
        unwired = [port for port in setup.ports if port not in nets]
        if unwired:
            raise ToggleError(f"the divide-by-2 of {cell} leaves {' '.join(unwired)} unwired")
        lines.append(" ".join(["xdff"] + [nets[port] for port in setup.ports] + [cell]))
        master = ("xdff.m", "xdff.m_n")
    else:
        lines += [f"xmaster q_n q ck_n ck m m_n vbn cells vss {cell}",
                  f"xslave m m_n ck ck_n q q_n vbn cells vss {cell}"]
        master = ("m", "m_n")
    guesses = [f"v({node})={value:.6g}" for node, value in sorted(fixture_nodes.items())]
    lines.append(".nodeset " + " ".join(guesses))
    # stated start: slave holds 0, master passes its complement
    if flip_flop:
        lines.append("* start: Q low, and the master nets M and M_N at the complement of Q that the master passes")
    lines.append(f".ic v(q)={vdd - swing:.4g} v(q_n)={vdd:.4g} v({master[0]})={vdd:.4g} "
                 f"v({master[1]})={vdd - swing:.4g}")
    largest = min(period / 50, 10e-12)
    lines += [
        ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16",
        ".control",
        "set wr_singlescale",
        "set numdgt=15",
        f"tran 1e-12 {stop:.6e} 0 {largest:.4e}",
        f"wrdata wave.txt v(ck) v(ck_n) v({master[0]}) v({master[1]}) v(q) v(q_n) i(vcells)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


def judge(table, frequency, plan, least_swing):
    """Whether both latches divide by 2 over the measured cycles, and the least per-side swing."""
    period = 1 / frequency
    start = plan["settle_cycles"] * period
    stop = (plan["settle_cycles"] + plan["measure_cycles"]) * period
    time_axis = table["time"]
    clock = table["ck"] - table["ck_n"]
    outputs = [table["q"] - table["q_n"], table["m"] - table["m_n"]]
    divides = measure.divides(time_axis, clock, outputs, start, stop, 2)
    least = measure.least_swing(time_axis, [table[name] for name in ("q", "q_n", "m", "m_n")], start, stop,
                                2 * period)
    return {"divides": divides, "least_swing_mv": least * 1e3, "passes": divides and least >= least_swing}


def dynamic_least_mv():
    """The dynamic least swing per side that the sizing bench states in spec/cml.toml."""
    least = cml_spec.load().dynamic_least_mv
    if least is None:
        raise ToggleError("spec/cml.toml states no [sizing.dynamic] least_swing_mv")
    return least


def point(cell, corner_name, frequency, folder, netlist=None, fed=None):
    spec, plan = settings()
    folder = Path(folder)
    ctx = characterise.context(cell, corner_name, folder, netlist)
    corner = ctx.corner
    if data_pins(cell) is not None:
        missing = dcbench.missing_nets(ctx.netlist, cell, ("M", "M_N"))
        if missing:
            raise ToggleError(f"{ctx.netlist} has no net {' '.join(missing)} in {cell}, which the divider reads")
    deck, stop = divider_deck(cell, corner, frequency, ctx.setup, ctx.netlist, ctx.includes, ctx.fixture_nodes,
                              ctx.swing, plan, fed)
    ngspice.run(deck, folder / "run")
    table = ngspice.read_table(folder / "run" / "wave.txt", COLUMNS)
    verdict = judge(table, frequency, plan, dynamic_least_mv() / 1000)
    period = 1 / frequency
    start = plan["settle_cycles"] * period
    current = -measure.integral(table["time"], table["i_cells"], start, stop) / (stop - start)
    verdict["energy_fj"] = current * corner.vdd / frequency * 1e15
    verdict["frequency_ghz"] = round(frequency * 1e-9, 9)
    return verdict


def _point(arguments):
    return point(*arguments)


def run_folder(out, cell, corner_name, fed):
    folder = Path(out) / cell / corner_name
    return folder if fed is None else folder / f"fed_{fed}"


def merged(cell, netlist, folder):
    """The cell's netlist with each device's parallel fingers written once, as characterisation
    runs it; a divide-by-2 run on it takes about a quarter of the time."""
    source = Path(netlist or characterise.ROOT / "build" / "extracted" / f"{cell}.spice")
    characterise.check_netlist(source, cell, config.cell(cell).ports)
    return str(characterise.merged_netlist(source, Path(folder) / "netlist" / f"{cell}.spice"))


def toggle(cell, corner_name, pool, out=OUT, netlist=None, fed=None):
    """The search at one corner; its runs go to pool, a thread pool shared by the corners."""
    _, plan = settings()
    folder = run_folder(out, cell, corner_name, fed)
    grid = [value * 1e9 for value in plan["grid_ghz"]]
    records = []
    netlist = merged(cell, netlist, folder)

    def evaluate_many(frequencies):
        tasks = [(cell, corner_name, frequency, folder / f"{frequency * 1e-9:.6f}GHz", netlist, fed)
                 for frequency in frequencies]
        found = list(pool.map(_point, tasks))
        records.extend(found)
        return [entry["passes"] for entry in found]

    result = measure.toggle_rate(evaluate_many, grid, plan["design_ghz"] * 1e9, plan["resolution_ghz"] * 1e9)
    design = [entry for entry in records if abs(entry["frequency_ghz"] - plan["design_ghz"]) < 1e-9]
    found = {"cell": cell, "corner": corner_name, "rate_ghz": result["rate"] * 1e-9,
             "least_swing_mv": dynamic_least_mv(), "design_ghz": plan["design_ghz"],
             "grid_ghz": plan["grid_ghz"], "passed": result["passed"],
             "band_top_ghz": plan["grid_ghz"][result["top_index"]],
             "energy_fj_at_design": design[0]["energy_fj"] if design else None,
             "points": sorted(records, key=lambda entry: entry["frequency_ghz"])}
    if fed is not None:
        found.update(fed=fed, held=[pin for pin in FED_PINS[cell] if pin != fed])
    return found


def grouped(cell, corner_name, found):
    """One file for a cell of several runs: each run's search under its fed pin."""
    missing = [pin for pin in FED_PINS[cell] if pin not in found]
    if missing:
        raise ToggleError(f"{cell} at {corner_name} has no run with Q_N on {' '.join(missing)}")
    return {"cell": cell, "corner": corner_name, "design_ghz": settings()[1]["design_ghz"],
            "runs": {pin: found[pin] for pin in FED_PINS[cell]}}


def one_frequency(searches, ghz, args, netlist=None):
    """One divide-by-2 run of each cell at each corner at ghz, printed; fails where one does not pass."""
    if not ghz > 0:
        raise ToggleError(f"--at takes a frequency above zero, not {ghz!r}")
    tasks = [(cell, corner, ghz * 1e9, run_folder(args.out, cell, corner, fed) / f"at_{ghz:.6f}GHz",
              merged(cell, netlist, run_folder(args.out, cell, corner, fed) / f"at_{ghz:.6f}GHz"), fed)
             for cell, corner, fed in searches]
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        results = list(pool.map(_point, tasks))
    failed = 0
    for (cell, corner, fed), verdict in zip(searches, results):
        print(f"{title(cell, fed)} at {corner}, {ghz:g} GHz: "
              f"{'divides' if verdict['divides'] else 'does not divide'}, least swing "
              f"{verdict['least_swing_mv']:.1f} mV per side against {dynamic_least_mv():g} mV, "
              f"{verdict['energy_fj']:.0f} fJ per input cycle: {'passes' if verdict['passes'] else 'fails'}")
        failed += not verdict["passes"]
    runs, seconds = ngspice.work()
    print(f"toggle at {ghz:g} GHz: {runs} ngspice runs, {seconds:.0f} worker-seconds")
    return 1 if failed else 0


def main(argv=None):
    # the shared corner command line has no netlist option, so it is taken off first
    extra = argparse.ArgumentParser(add_help=False)
    extra.add_argument("--netlist", default=None)
    extra.add_argument("--at", type=float, default=None, help="one run at this frequency in GHz, not the search")
    known, rest = extra.parse_known_args(argv)
    args = corner_arguments("maximum toggle rate of a latch pair or a flip-flop as a divide-by-2 "
                            "(--netlist PATH: one cell's netlist instead of the extracted one)", OUT, rest)
    try:
        if known.netlist and len(args.cells) != 1:
            raise ToggleError("--netlist takes exactly one cell")
        corners = args.corner or [corner.name for corner in cml_spec.load().corners]
        searches = [(cell, corner, fed) for cell in args.cells for corner in corners for fed in runs(cell)]
        if known.at is not None:
            return one_frequency(searches, known.at, args, known.netlist)
        start = time.monotonic()
        # each run is an ngspice process, so threads are enough; the searches share the workers
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool, \
                ThreadPoolExecutor(max_workers=len(searches)) as searchers:
            results = list(searchers.map(
                lambda item: toggle(item[0], item[1], pool, args.out, known.netlist, item[2]), searches))
        several = {}
        for (cell, corner, fed), result in zip(searches, results):
            if fed is None:
                save(args.out, cell, corner, result)
            else:
                several.setdefault((cell, corner), {})[fed] = result
            print(f"{title(cell, fed)} at {corner}: toggles to {result['rate_ghz']:.3f} GHz with every output at "
                  f"{result['least_swing_mv']:g} mV or more")
        for (cell, corner), found in several.items():
            save(args.out, cell, corner, grouped(cell, corner, found))
        runs_made, seconds = ngspice.work()
        print(f"toggle searches took {time.monotonic() - start:.0f} s on {args.workers} workers: {runs_made} "
              f"ngspice runs, {seconds:.0f} worker-seconds")
    except (ToggleError, characterise.CharacteriseError, DeckError, measure.MeasureError, ngspice.SpiceError,
            config.ConfigError, cml_spec.SpecError) as error:
        raise SystemExit(f"toggle: {error}")


if __name__ == "__main__":
    sys.exit(main())
