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


def feedback_check(cell, path=None):
    """Q_N may drive D directly only where D and Q are of one pin class."""
    classes = pin_classes(cell, path)
    if "D" not in classes or "Q" not in classes:
        raise ToggleError(f"[sizing.classes] of {cell} does not name both D and Q")
    if classes["D"] != classes["Q"]:
        raise ToggleError(f"{cell} takes D at {classes['D']} and drives Q at {classes['Q']}, so Q_N cannot "
                          f"drive D without a level shift")
    return classes["D"]


def divider_deck(cell, corner, frequency, setup, netlist, includes, fixture_nodes, least_vdd_swing, plan):
    """A divide-by-2, clocked through a CML buffer stage with a common-mode shift.

    The buffer stage is driven by an ideal square wave at the L1 levels and shifts its output by
    the CK pins' shift below VDD, so the clock at the cells is the slew-limited output of a CML
    stage at the CK pins' levels, which are L1 now that each cell buffers its own clock. A latch cell makes the
    divider from two copies: the master is transparent while the clock is low, and its data is
    the slave's complement output. A flip-flop makes it alone, with Q_N wired to D.
    """
    flip_flop = isinstance(characterise.family(cell), characterise.FlipFlop)
    period = 1 / frequency
    vdd = corner.vdd
    low = config.level(setup.levels["D"][0], vdd)
    high = config.level(setup.levels["D"][1], vdd)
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
        level = feedback_check(cell)
        lines += [f"* D and Q are both {level} pins, so Q_N drives D and Q drives D_N with no level shift",
                  f"xdff q_n q ck ck_n q q_n vbn cells vss {cell}"]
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


def point(cell, corner_name, frequency, folder, netlist=None):
    spec, plan = settings()
    folder = Path(folder)
    ctx = characterise.context(cell, corner_name, folder, netlist)
    corner = ctx.corner
    if isinstance(characterise.family(cell), characterise.FlipFlop):
        missing = dcbench.missing_nets(ctx.netlist, cell, ("M", "M_N"))
        if missing:
            raise ToggleError(f"{ctx.netlist} has no net {' '.join(missing)} in {cell}, which the divider reads")
    deck, stop = divider_deck(cell, corner, frequency, ctx.setup, ctx.netlist, ctx.includes, ctx.fixture_nodes,
                              ctx.swing, plan)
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


def toggle(cell, corner_name, pool, out=OUT, netlist=None):
    """The search at one corner; its runs go to pool, a thread pool shared by the corners."""
    _, plan = settings()
    folder = Path(out) / cell / corner_name
    grid = [value * 1e9 for value in plan["grid_ghz"]]
    records = []

    def evaluate_many(frequencies):
        tasks = [(cell, corner_name, frequency, folder / f"{frequency * 1e-9:.6f}GHz", netlist)
                 for frequency in frequencies]
        found = list(pool.map(_point, tasks))
        records.extend(found)
        return [entry["passes"] for entry in found]

    result = measure.toggle_rate(evaluate_many, grid, plan["design_ghz"] * 1e9, plan["resolution_ghz"] * 1e9)
    design = [entry for entry in records if abs(entry["frequency_ghz"] - plan["design_ghz"]) < 1e-9]
    return {"cell": cell, "corner": corner_name, "rate_ghz": result["rate"] * 1e-9,
            "least_swing_mv": dynamic_least_mv(), "design_ghz": plan["design_ghz"],
            "grid_ghz": plan["grid_ghz"], "passed": result["passed"],
            "band_top_ghz": plan["grid_ghz"][result["top_index"]],
            "energy_fj_at_design": design[0]["energy_fj"] if design else None,
            "points": sorted(records, key=lambda entry: entry["frequency_ghz"])}


def one_frequency(searches, ghz, args, netlist=None):
    """One divide-by-2 run of each cell at each corner at ghz, printed; fails where one does not pass."""
    if not ghz > 0:
        raise ToggleError(f"--at takes a frequency above zero, not {ghz!r}")
    tasks = [(cell, corner, ghz * 1e9, Path(args.out) / cell / corner / f"at_{ghz:.6f}GHz", netlist)
             for cell, corner in searches]
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        results = list(pool.map(_point, tasks))
    failed = 0
    for (cell, corner), verdict in zip(searches, results):
        print(f"{cell} at {corner}, {ghz:g} GHz: {'divides' if verdict['divides'] else 'does not divide'}, least swing "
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
        searches = [(cell, corner) for cell in args.cells for corner in corners]
        if known.at is not None:
            return one_frequency(searches, known.at, args, known.netlist)
        start = time.monotonic()
        # each run is an ngspice process, so threads are enough; the searches share the workers
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool, \
                ThreadPoolExecutor(max_workers=len(searches)) as searchers:
            results = list(searchers.map(lambda item: toggle(item[0], item[1], pool, args.out, known.netlist),
                                         searches))
        for (cell, corner), result in zip(searches, results):
            save(args.out, cell, corner, result)
            print(f"{cell} at {corner}: toggles to {result['rate_ghz']:.3f} GHz with every output at "
                  f"{result['least_swing_mv']:g} mV or more")
        print(f"toggle searches took {time.monotonic() - start:.0f} s on {args.workers} workers")
    except (ToggleError, characterise.CharacteriseError, DeckError, measure.MeasureError, ngspice.SpiceError,
            config.ConfigError, cml_spec.SpecError) as error:
        raise SystemExit(f"toggle: {error}")


if __name__ == "__main__":
    sys.exit(main())
