import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from knurl import measure, ngspice
from knurl import spec as cml_spec
from knurl.benchdeck import DeckError, check_netlist, save
from knurl.toggle import ToggleError, settings

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_dfrbp_1"
PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
OUT = ROOT / "build" / "toggle"

# the clock swings 0 to VDD with the 20-80% slew of [toggle] clock_edge_ps; its linear ramp
# spends this share of its time between 20% and 80%
SLEW_SHARE = 0.6

# tried above the [toggle] grid only where the flop still divides at its top
EXTENSION_GHZ = (8.0, 10.0, 12.0)

# Q must come this close to each rail, as a share of VDD, in every output period
RAIL_SHARE = 0.1

CRITERION = (f"over the measured cycles Q divides the clock by 2 and crosses VDD/2 once after every clock edge, "
             f"and comes within {RAIL_SHARE:.0%} of VDD of each rail in every output period")

NODES = {"Q": "q", "Q_N": "q_n", "CLK": "ck", "D": "q_n", "RESET_B": "flop", "VDD": "flop", "VSS": "vss"}


class KitFlopError(Exception):
    pass


def devices(netlist):
    """Drain, gate and source of every transistor of the subcircuit, as (drain, gate, source)."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0].lower() == "x" and "mos" in words[5].lower():
            found.append((words[1], words[2], words[3]))
    return found


def driving_gate(transistors, net):
    """Input net of the inverter that drives net from both rails."""
    gates = {}
    for drain, gate, source in transistors:
        for output, rail in ((drain, source), (source, drain)):
            if output == net and rail in ("VDD", "VSS"):
                gates.setdefault(gate, set()).add(rail)
    if len(gates) != 1 or next(iter(gates.values())) != {"VDD", "VSS"}:
        raise KitFlopError(f"{net} is not driven by one inverter: gates {sorted(gates)}")
    return next(iter(gates))


def start_state(netlist, vdd):
    """Q low with the output inverter and the slave's storage node to match.

    Holding Q alone lets the operating point settle the slave the other way, so that
    Q rises at the first step; the two nets behind Q are held as well.
    """
    transistors = devices(netlist)
    inner = driving_gate(transistors, "Q")
    storage = driving_gate(transistors, inner)
    if driving_gate(transistors, "Q_N") != storage:
        raise KitFlopError(f"Q_N is not driven from the storage node {storage}")
    return {"q": 0.0, "q_n": vdd, f"xflop.{inner.lower()}": vdd, f"xflop.{storage.lower()}": 0.0}


def divider_deck(corner, frequency, netlist, plan):
    """The flop as a divide-by-2, Q_N to D, RESET_B on VDD, clocked rail to rail."""
    period = 1 / frequency
    half = period / 2
    vdd = corner.vdd
    ramp = plan["clock_edge_ps"] * 1e-12 / SLEW_SHARE
    if ramp >= half:
        raise KitFlopError(f"a clock ramp of {ramp * 1e12:.3g} ps leaves no flat top at {frequency * 1e-9:.6g} GHz")
    stop = (plan["settle_cycles"] + plan["measure_cycles"]) * period
    nodes = " ".join(NODES[port] for port in PORTS)
    start = start_state(netlist, vdd)
    lines = [f"* {CELL} divide-by-2 at {corner.name}, {frequency * 1e-9:.6g} GHz"] + ngspice.header(corner)
    lines += [
        f".include {Path(netlist).resolve()}",
        "vvss vss 0 0",
        f"vflop flop 0 {vdd:g}",
        f"vclock ck 0 pulse(0 {vdd:g} {half:.6e} {ramp:.4e} {ramp:.4e} {half - ramp:.6e} {period:.6e})",
        f"xflop {nodes} {CELL}",
        ".ic " + " ".join(f"v({node})={value:.4g}" for node, value in start.items()),
        ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16",
        ".control",
        "set wr_singlescale",
        "set numdgt=15",
        f"tran 1e-12 {stop:.6e} 0 {min(period / 50, 10e-12):.4e}",
        "wrdata wave.txt v(ck) v(q) v(q_n) i(vflop)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


def judge(table, frequency, plan, vdd):
    """Division on Q at VDD/2, with a crossing after every clock edge, and the worst distance of Q
    from each rail."""
    period = 1 / frequency
    start = plan["settle_cycles"] * period
    stop = (plan["settle_cycles"] + plan["measure_cycles"]) * period
    time_axis = table["time"]
    clock, output = table["ck"] - vdd / 2, table["q"] - vdd / 2
    divides = measure.divides(time_axis, clock, [output], start, stop, 2)
    count = int(math.floor((stop - start) / (2 * period) + 1e-9))
    if count < 1:
        raise measure.MeasureError("the measured cycles hold no whole output period")
    lows, highs = [], []
    for index in range(count):
        inside = (time_axis >= start + 2 * index * period) & (time_axis <= start + 2 * (index + 1) * period)
        if not np.any(inside):
            raise measure.MeasureError("an output period holds no samples")
        lows.append(float(np.min(table["q"][inside])))
        highs.append(float(np.max(table["q"][inside])))
    low, high = max(lows), min(highs)
    reaches = low <= RAIL_SHARE * vdd and high >= (1 - RAIL_SHARE) * vdd
    return {"divides": divides, "highest_low_v": low, "lowest_high_v": high, "passes": divides and reaches}


def point(corner_name, frequency, folder, netlist=None):
    spec, plan = settings()
    corner = spec.corner(corner_name)
    netlist = check_netlist(netlist or NETLIST, CELL, PORTS)
    folder = Path(folder)
    deck, stop = divider_deck(corner, frequency, netlist, plan)
    ngspice.run(deck, folder)
    table = ngspice.read_table(folder / "wave.txt", ["ck", "q", "q_n", "i_flop"])
    verdict = judge(table, frequency, plan, corner.vdd)
    start = plan["settle_cycles"] * (1 / frequency)
    current = -measure.integral(table["time"], table["i_flop"], start, stop) / (stop - start)
    verdict["energy_fj"] = current * corner.vdd / frequency * 1e15
    verdict["frequency_ghz"] = round(frequency * 1e-9, 9)
    return verdict


def _point(arguments):
    return point(*arguments)


def grid_for(plan, top_passes):
    """The [toggle] grid, extended above its top where the flop still divides there."""
    grid = list(plan["grid_ghz"])
    if not top_passes:
        return grid
    if EXTENSION_GHZ[0] <= grid[-1]:
        raise KitFlopError(f"the extension {EXTENSION_GHZ} does not lie above the grid top {grid[-1]:g} GHz")
    return grid + list(EXTENSION_GHZ)


def search(corner_name, pool, out=OUT, netlist=None):
    """Grid, extension where needed, then the bisection of measure.toggle_rate at one corner."""
    spec, plan = settings()
    netlist = check_netlist(netlist or NETLIST, CELL, PORTS)
    folder = Path(out) / CELL / corner_name
    found = {}

    def evaluate_many(frequencies):
        fresh = sorted({round(value) for value in frequencies} - set(found))
        tasks = [(corner_name, value, folder / f"{value * 1e-9:.6f}GHz", netlist) for value in fresh]
        for value, entry in zip(fresh, pool.map(_point, tasks)):
            found[value] = entry
        return [found[round(value)]["passes"] for value in frequencies]

    base = [value * 1e9 for value in plan["grid_ghz"]]
    extended = evaluate_many(base)[-1]
    grid = grid_for(plan, extended)
    if extended and evaluate_many([grid[-1] * 1e9])[0]:
        raise KitFlopError(f"{CELL} still divides at {grid[-1]:g} GHz, the top of its extended grid")
    result = measure.toggle_rate(evaluate_many, [value * 1e9 for value in grid], plan["design_ghz"] * 1e9,
                                 plan["resolution_ghz"] * 1e9)
    evaluate_many([plan["design_ghz"] * 1e9])
    design = found[round(plan["design_ghz"] * 1e9)]
    corner = spec.corner(corner_name)
    return {"cell": CELL, "corner": corner_name, "vdd": corner.vdd, "rate_ghz": result["rate"] * 1e-9,
            "design_ghz": plan["design_ghz"], "grid_ghz": grid, "extended": extended,
            "passed": result["passed"], "band_top_ghz": grid[result["top_index"]],
            "energy_fj_at_design": design["energy_fj"], "passes_at_design": design["passes"],
            "clock": "rail to rail, 0 V to VDD", "clock_slew_ps": plan["clock_edge_ps"],
            "clock_ramp_ps": plan["clock_edge_ps"] / SLEW_SHARE, "rail_share": RAIL_SHARE,
            "criterion": CRITERION, "netlist": str(netlist),
            "points": [found[value] for value in sorted(found)]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"maximum toggle rate of {CELL} as a divide-by-2")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the spec)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--netlist", default=str(NETLIST))
    args = parser.parse_args(argv)
    try:
        spec, plan = settings()
        corners = args.corner or [corner.name for corner in spec.corners]
        start = time.monotonic()
        # each run is an ngspice process, so threads are enough; the corners share the workers
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool, \
                ThreadPoolExecutor(max_workers=len(corners)) as searchers:
            results = list(searchers.map(lambda corner: search(corner, pool, args.out, args.netlist), corners))
        print(f"clock rail to rail with a 20-80% slew of {plan['clock_edge_ps']:g} ps; pass: {CRITERION}")
        for corner, result in zip(corners, results):
            save(args.out, CELL, corner, result)
            energy = result["energy_fj_at_design"]
            grid = "extended grid" if result["extended"] else "[toggle] grid"
            verdict = "passes" if result["passes_at_design"] else "fails"
            print(f"{CELL} at {corner}: toggles to {result['rate_ghz']:.3f} GHz ({grid}); "
                  f"{energy:.4g} fJ per input cycle at {result['design_ghz']:g} GHz from its own VDD, a point that "
                  f"{verdict}")
        print(f"toggle searches took {time.monotonic() - start:.0f} s on {args.workers} workers")
    except (KitFlopError, ToggleError, DeckError, measure.MeasureError, ngspice.SpiceError, cml_spec.SpecError) as error:
        raise SystemExit(f"kitflop: {error}")


if __name__ == "__main__":
    sys.exit(main())
