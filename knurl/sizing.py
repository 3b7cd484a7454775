import argparse
import json
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

from knurl import channel, config, floorplan, loopgain, measure, ngspice, sweep, symmetry
from knurl import spec as cml_spec
from knurl.slicedeck import (ROOT, SLOW, SliceError, Point, chosen_point, drawn_point, settings, sizes, trunks_for,
                             point_run, dc_figures, and_dc, dc_least, regeneration_deck, coupling,
                             clocked_latch_subckt, wiring_ratios, FORMS)

OUT = ROOT / "build" / "sizing"
EXTRACTED = ROOT / "build" / "extracted" / "cml_latch.spice"
MISS = "library:sizing:chosen_point"
TWO_GHZ = 2.0

# search axes: widths are densities in um per uA at the point's I0
AXES = ("i0_ua", "swing_mv", "input_um_per_ua", "a_um_per_ua", "b_um_per_ua", "clock_um_per_ua", "hold_um_per_ua",
        "buffer_share", "shift_mv", "form")
WIDTHS = {"input_um_per_ua": "input_um", "a_um_per_ua": "a_um", "b_um_per_ua": "b_um",
          "clock_um_per_ua": "clock_um"}


class SizingError(Exception):
    pass


def work_line(what):
    runs, seconds = ngspice.work()
    return f"{what}: {runs} ngspice runs, {seconds:.0f} worker-seconds"


# search points

def state_of(point):
    """Axis values of a point, its pair widths as densities."""
    values = asdict(point)
    state = {axis: values[axis] for axis in AXES if axis in values}
    for axis, key in WIDTHS.items():
        state[axis] = round(values[key] / point.i0_ua, 6)
    return state


def point_of(state):
    missing = [axis for axis in AXES if axis not in state]
    if missing:
        raise SizingError(f"a search point has no {', '.join(missing)}")
    widths = {key: round(state[axis] * state["i0_ua"], 2) for axis, key in WIDTHS.items()}
    return Point(i0_ua=float(state["i0_ua"]), swing_mv=float(state["swing_mv"]),
                 hold_um_per_ua=float(state["hold_um_per_ua"]), buffer_share=float(state["buffer_share"]),
                 shift_mv=float(state["shift_mv"]), form=state["form"], **widths)


def search_axes(table):
    axes = table["search"]
    missing = [axis for axis in AXES if axis not in axes]
    if missing:
        raise SizingError(f"[sizing.search] has no axis {', '.join(missing)}")
    rounds = axes.get("rounds")
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 1:
        raise SizingError(f"sizing.search.rounds must be a whole number of at least 1, found {rounds!r}")
    for axis in AXES:
        values = axes[axis]
        if not isinstance(values, list) or not values:
            raise SizingError(f"sizing.search.{axis} must be a list of values")
        if axis == "form":
            if any(value not in FORMS for value in values):
                raise SizingError(f"sizing.search.form takes only {sorted(FORMS)}")
        elif any(isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 for value in values):
            raise SizingError(f"sizing.search.{axis} must hold numbers above zero")
    return {axis: axes[axis] for axis in AXES}, rounds


# checks of a point that need no transient run

def point_checks(point, folder):
    """The hold pair's loop gain at ss with rppd bcs scaled to the least swing, and the DC least
    figures of the latch and the merged AND, clocked through their own buffer, at slow and with
    rppd bcs. The point is eligible where every one is met."""
    table = settings()
    size = sizes(point)
    gain, _ = loopgain.bound(point.i0_ua, size["hold"], size["load"], Path(folder) / "loopgain")
    missed = []
    if gain < table["least_loop_gain"]:
        missed.append(f"loop gain {gain:.3f} under {table['least_loop_gain']:g}")
    figures = {"loop_gain": gain}
    for corner in (SLOW, "slow_rppd_bcs"):
        latch = dc_figures(point, corner, Path(folder) / "dc" / corner)
        merged = and_dc(point, corner, Path(folder) / "and" / corner)
        figures[corner] = {"latch": latch, "and": merged}
        missed += [f"latch at {corner}: {text}" for text in dc_least(point, latch, corner)]
        missed += [f"merged AND at {corner}: {text}" for text in dc_least(point, merged, corner, "and")]
    return {"eligible": not missed, "missed": missed, "figures": figures}


# band search of one point

def search(point, corner_name, pool, out, trunks=None, table=None, devices="multiplier"):
    """The characteriser's band search over the [sizing] grid, every run judged on the ratios and
    the dynamic least swing; a point that never divides has no f_max."""
    table = table or settings()
    folder = Path(out) / point.label() / corner_name
    grid = [value * 1e9 for value in table["grid_ghz"]]
    records = []

    def evaluate_many(frequencies):
        tasks = [(frequency, folder / f"{frequency * 1e-9:.4f}GHz") for frequency in frequencies]
        found = list(pool.map(lambda task: point_run(point, corner_name, task[0], task[1], trunks, devices,
                                                     table=table), tasks))
        records.extend(found)
        return [entry["passes"] for entry in found]

    try:
        result = measure.toggle_rate(evaluate_many, grid, table["design_ghz"] * 1e9, table["resolution_ghz"] * 1e9)
        f_max = result["rate"] * 1e-9
        verdict = "divides"
    except measure.MeasureError as error:
        if "no point of the grid divides" in str(error):
            verdict = "never divides"
        elif "no dividing band" in str(error):
            verdict = f"divides only above {table['design_ghz']:g} GHz"
        else:
            raise
        f_max = None
    runs = sorted(records, key=lambda entry: entry["frequency_ghz"])
    return {"point": asdict(point), "label": point.label(), "corner": corner_name, "f_max_ghz": f_max,
            "verdict": verdict, "runs": runs}


def at(result, frequency_ghz):
    for run in result["runs"]:
        if abs(run["frequency_ghz"] - frequency_ghz) < 1e-9:
            return run
    raise SizingError(f"{result['label']} has no run at {frequency_ghz:g} GHz")


def record(point, result, checks, table):
    """One row of the search, in the form that knurl.sweep judges."""
    two, design = at(result, TWO_GHZ), at(result, table["design_ghz"])
    return {
        "point": asdict(point),
        "label": point.label(),
        "f_max_ghz": result["f_max_ghz"],
        "verdict": result["verdict"],
        "least_swing_mv": design["least_swing_mv"],
        "core_fj": two["core_fj"],
        "clock_swing_mv": two["clock_swing_mv"],
        "divides_at_two": two["passes"],
        "eligible": checks["eligible"],
        "missed": checks["missed"],
        "loop_gain": checks["figures"]["loop_gain"],
        "runs": result["runs"],
    }


class Searcher:
    """Evaluates points once each, on a shared pool of ngspice workers."""

    def __init__(self, out, workers, table):
        self.out = Path(out)
        self.table = table
        self.pool = ThreadPoolExecutor(max_workers=max(1, workers))
        self.found = {}
        self.lock = threading.Lock()

    def evaluate(self, state):
        point = point_of(state)
        label = point.label()
        with self.lock:
            if label in self.found:
                return self.found[label]
        folder = self.out / label
        checks = point_checks(point, folder / "checks")
        _, trunks = trunks_for(point)
        result = search(point, SLOW, self.pool, self.out, trunks, self.table)
        row = record(point, result, checks, self.table)
        (self.out / "records").mkdir(parents=True, exist_ok=True)
        (self.out / "records" / f"{label}.json").write_text(json.dumps(row, indent=1))
        print(f"  {sweep.describe(row)}{'; misses ' + '; '.join(row['missed']) if row['missed'] else ''}",
              flush=True)
        with self.lock:
            self.found[label] = row
        return row

    def evaluate_many(self, states):
        with ThreadPoolExecutor(max_workers=len(states)) as searchers:
            return list(searchers.map(self.evaluate, states))


def search_main(args):
    """One axis at a time from the point of [sizing] at slow, then the choice or the nearest point."""
    table = settings()
    axes, rounds = search_axes(table)
    start = time.monotonic()
    searcher = Searcher(Path(args.out) / "search", args.workers, table)
    key = lambda row: sweep.rank(row, table["design_ghz"], table["dynamic"]["least_swing_mv"])
    final, best, steps = sweep.step_search(state_of(chosen_point(table)), axes, searcher.evaluate_many, key, rounds)
    searcher.pool.shutdown()
    rows = list(searcher.found.values())
    elapsed = time.monotonic() - start
    for step in steps:
        print(f"round {step['round']} {step['axis']}: {step['from']} -> {step['to']}")
    print(f"best point: {sweep.describe(best)}")
    try:
        chosen = sweep.choose(rows, table["design_ghz"], table["dynamic"]["least_swing_mv"])
        print(f"chosen point: {sweep.describe(chosen)}")
    except sweep.SweepError as error:
        print(f"no point qualifies: {error}")
        chosen = sweep.nearest(rows)
        print(f"nearest point (least energy within 5% of the best f_max): {sweep.describe(chosen)}")
    path = Path(args.out) / "search.json"
    path.write_text(json.dumps({"rows": rows, "steps": steps, "best": best["label"], "chosen": chosen["label"],
                                "seconds": elapsed, "workers": args.workers}, indent=1))
    print(f"search of {len(rows)} points took {elapsed:.0f} s on {args.workers} workers; wrote {path}")
    print(work_line("search"))


# the point of [sizing]

def listed_miss(path):
    """Whether the pending list holds the sizing point's row, with a reason."""
    try:
        return MISS in config.pending_rows(path, MISS)
    except config.ConfigError as error:
        raise SizingError(str(error)) from None


def point_main(args):
    """The point of [sizing] at the design frequency at every corner, as name = value lines."""
    table = settings()
    point = chosen_point(table)
    _, trunks = trunks_for(point)
    corners = cml_spec.load().corners
    with ThreadPoolExecutor(max_workers=max(1, min(args.workers, len(corners)))) as pool:
        results = list(pool.map(lambda corner: point_run(point, corner.name, table["design_ghz"] * 1e9,
                                                         Path(args.out) / "point" / corner.name, trunks,
                                                         table=table), corners))
    failed = []
    kind = "nearest point" if table["nearest"] else "chosen point"
    for corner, result in zip(corners, results):
        print(f"{point.label()} ({kind}) at {corner.name}")
        for name in ("ratio_mc_low", "ratio_mc_high", "ratio_mc_back"):
            print(f"{name} = {result[name] if result[name] is not None else 'none'}")
        print(f"f_in_ghz = {result['frequency_ghz']:g}")
        for name in ("least_swing_mv", "clock_swing_mv", "input_buffer_swing_mv", "core_fj", "output_buffer_fj"):
            print(f"{name} = {result[name]:.1f}")
        if not result["passes"]:
            failed.append(corner.name)
    print(work_line("sizing point"))
    message = (f"the point of [sizing] does not divide by 4 and 5 at {table['design_ghz']:g} GHz with every "
               f"latch output at {table['dynamic']['least_swing_mv']:g} mV at {', '.join(failed)}")
    listed = listed_miss(args.pending)
    if failed and listed:
        print(f"miss (listed in {args.pending} as {MISS}): {message}")
    elif failed:
        raise SizingError(message)
    elif listed:
        raise SizingError(f"pending row {MISS} lists a miss, but the point passes at every corner; remove the row")


def figures_main(args):
    """f_max at every corner, and the least swing, clock swing and core energy at 2.0 GHz, of the
    point of [sizing], or with --drawn of the point of [bias] at which the cells are drawn, whose
    cells then take the drawn wiring unscaled."""
    table = settings()
    point = drawn_point() if args.drawn else chosen_point(table)
    corners = [corner.name for corner in cml_spec.load().corners]
    _, trunks = trunks_for(point)
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool, \
            ThreadPoolExecutor(max_workers=len(corners)) as searchers:
        results = list(searchers.map(lambda corner: search(point, corner, pool, Path(args.out) / "figures", trunks,
                                                           table, args.devices), corners))
    for corner, result in zip(corners, results):
        two = at(result, TWO_GHZ)
        f_max = result["verdict"] if result["f_max_ghz"] is None else f"{result['f_max_ghz']:.3f} GHz"
        print(f"{point.label()} at {corner} ({args.devices}): f_max {f_max}; at 2.0 GHz least swing "
              f"{two['least_swing_mv']:.0f} mV per side, clock swing {two['clock_swing_mv']:.0f} mV, core "
              f"{two['core_fj']:.0f} fJ, ratios {two['ratio_mc_low']}/{two['ratio_mc_high']}/{two['ratio_mc_back']}")
    print(work_line("figures"))


def stages_main(args):
    """Where the point fails at the design frequency at slow: each latch's least swing and the delay
    from its opening clock edge to its output crossing against the half period, and the merged-AND
    masters' least tail voltage at a clock crossing."""
    table = settings()
    point = chosen_point(table)
    result = point_run(point, SLOW, table["design_ghz"] * 1e9, Path(args.out) / "stages", table=table)
    stages = result["stages"]
    print(f"{point.label()} at {SLOW}, {table['design_ghz']:g} GHz: ratios {result['ratio_mc_low']}/"
          f"{result['ratio_mc_high']}/{result['ratio_mc_back']}, half period {stages['half_period_ps']:.0f} ps")
    for name, entry in stages["latches"].items():
        delay = "no crossing" if entry["delay_ps"] is None else f"{entry['delay_ps']:.0f} ps"
        print(f"  {name}: least swing {entry['least_swing_mv']:.0f} mV per side, clock edge to output {delay}")
    for name, volts in stages["and_tail_v"].items():
        print(f"  merged-AND tail {name}: {volts:.3f} V at the clock crossing")
    print(f"  clock {result['clock_swing_mv']:.0f} mV per side at the clock pairs, input buffer "
          f"{result['input_buffer_swing_mv']:.0f} mV")


def confirm_main(args):
    """The point of [sizing] and the points one search step beside it, run with one device per
    finger at 2.0 GHz and the design frequency at slow, beside the multiplier form."""
    table = settings()
    axes, _ = search_axes(table)
    centre = state_of(chosen_point(table))
    states = [centre]
    for axis, values in axes.items():
        if centre[axis] not in values:
            continue
        index = values.index(centre[axis])
        states += [dict(centre, **{axis: values[position]}) for position in (index - 1, index + 1)
                   if 0 <= position < len(values)]
    jobs = [(point_of(state), frequency, devices) for state in states
            for frequency in (TWO_GHZ, table["design_ghz"]) for devices in ("multiplier", "fingers")]
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        results = list(pool.map(lambda job: point_run(job[0], SLOW, job[1] * 1e9, Path(args.out) / "confirm"
                                                      / job[0].label() / f"{job[1]:g}_{job[2]}", table=table,
                                                      devices=job[2]), jobs))
    for (point, frequency, devices), result in zip(jobs, results):
        print(f"{point.label()} {frequency:g} GHz {devices:10}: ratios {result['ratio_mc_low']}/"
              f"{result['ratio_mc_high']}/{result['ratio_mc_back']}, least swing {result['least_swing_mv']:.1f} mV, "
              f"clock {result['clock_swing_mv']:.1f} mV, core {result['core_fj']:.1f} fJ, "
              f"{'passes' if result['passes'] else 'fails'}")
    differ = [f"{job[0].label()} at {job[1]:g} GHz" for job, result, other in
              zip(jobs[0::2], results[0::2], results[1::2]) if result["passes"] != other["passes"]]
    print(work_line("confirm"))
    if differ:
        raise SizingError(f"the device forms disagree on {', '.join(differ)}")


def sensitivity_main(args):
    """The least sine amplitude per side at which the slice of [sizing] still divides 4, 5 and 4 at
    each frequency of [sizing.sensitivity], at every corner, by a bisection of fixed count. A case
    that does not divide even with the full L1 swing is reported as such."""
    table = settings()
    point = chosen_point(table)
    frequencies = table["sensitivity"]["frequency_ghz"]
    steps = table["sensitivity"]["steps"]
    if (not isinstance(frequencies, list) or not frequencies
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0
                   for value in frequencies)):
        raise SizingError("sizing.sensitivity.frequency_ghz must be a list of frequencies above zero")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise SizingError(f"sizing.sensitivity.steps must be a whole number of at least 1, found {steps!r}")
    _, trunks = trunks_for(point)

    def divides(corner, frequency, amplitude, folder):
        return point_run(point, corner, frequency * 1e9, folder, trunks, amplitude_mv=amplitude,
                         table=table)["divides"]

    def bisect(case):
        corner, frequency = case
        out = Path(args.out) / "sensitivity" / corner / f"{frequency:g}GHz"
        low, high = 0.0, point.swing_mv / 2
        if not divides(corner, frequency, high, out / "full"):
            return None
        for step in range(steps):
            middle = (low + high) / 2
            if divides(corner, frequency, middle, out / f"step{step}"):
                high = middle
            else:
                low = middle
        return low, high

    cases = [(corner.name, float(frequency)) for corner in cml_spec.load().corners for frequency in frequencies]
    with ThreadPoolExecutor(max_workers=max(1, min(args.workers, len(cases)))) as pool:
        found = list(pool.map(bisect, cases))
    for (corner, frequency), result in zip(cases, found):
        if result is None:
            print(f"{point.label()} at {corner}, {frequency:g} GHz: does not divide 4, 5, 4 even with a "
                  f"{point.swing_mv / 2:g} mV sine")
        else:
            print(f"{point.label()} at {corner}, {frequency:g} GHz: divides 4, 5, 4 down to {result[1]:.1f} mV "
                  f"per side, not at {result[0]:.1f} mV")
    print(work_line("sensitivity"))


# checks of the point without a transient

def classes_main(args):
    """The latch and the merged AND of [sizing], B at L1 and CK through the cell's own buffer, against
    the DC least figures at slow and with rppd bcs, and the hold pair's loop gain bound."""
    table = settings()
    point = chosen_point(table)
    recorded = table["classes"]["cml_dffand"]["B"]
    if recorded != "L1":
        raise SizingError(f"[sizing.classes] gives cml_dffand B as {recorded}; the merged AND takes B at L1")
    checks = point_checks(point, Path(args.out) / "classes")
    print(f"{point.label()}: hold pair loop gain {checks['figures']['loop_gain']:.3f} at slow_rppd_bcs scaled to "
          f"the least swing (least {table['least_loop_gain']:g})")
    for corner in (SLOW, "slow_rppd_bcs"):
        latch = checks["figures"][corner]["latch"]
        merged = checks["figures"][corner]["and"]
        print(f"{corner:16} latch: swing {latch['swing_mv']:.0f} mV, tail {latch['tail_vds_v']:.3f} V "
              f"{latch['tail_ua']:.1f} uA; buffer tail {latch['buffer_tail_vds_v']:.3f} V {latch['buffer_ua']:.1f} uA, "
              f"LC high {latch['lc_high_v']:.3f} V, on device {latch['buffer_on_vds_v']:.3f} V")
        print(f"{corner:16} merged AND, B at L1: tail {merged['tail_vds_v']:.3f} V {merged['tail_ua']:.1f} uA, "
              f"A.B = 1 {merged['and_high_mv']:.0f} mV, A.B = 0 {merged['and_low_mv']:.0f} mV")
    print(work_line("classes"))
    if checks["missed"]:
        raise SizingError("the point misses: " + "; ".join(checks["missed"]))


# dynamic least swing

def regenerates(point, corner_name, start_mv, folder, table=None):
    """Whether the latch reaches 90% of its DC swing within half a design-frequency period."""
    table = table or settings()
    corner = cml_spec.load().corner(corner_name)
    half = 0.5 / (table["design_ghz"] * 1e9)
    length = table["dynamic"]["trunk_um"]
    figures = channel.load()["spaced"]
    trunk = ((figures["ground_ff_per_um"] + figures["neighbour_coupling_ff_per_um"]) * length * 1e-15,
             figures["pair_coupling_ff_per_um"] * length * 1e-15)
    deck = regeneration_deck(point, corner, start_mv, half, trunk)
    final = ngspice.parse_figures(ngspice.run(deck, Path(folder)))["final_mv"] * 1e3
    full = dc_figures(point, corner_name, Path(folder) / "dc")["swing_mv"]
    return final >= 0.9 * full, final, full


def least_regenerating(point, corner_name, out, table=None):
    """Bisection of a fixed count on the start swing per side between 0 and the point's swing."""
    table = table or settings()
    low, high = 0.0, point.swing_mv
    ok, _, _ = regenerates(point, corner_name, high, Path(out) / "high", table)
    if not ok:
        raise SizingError(f"{point.label()} does not regenerate even from its full swing")
    for step in range(table["dynamic"]["steps"]):
        middle = (low + high) / 2
        ok, _, _ = regenerates(point, corner_name, middle, Path(out) / f"step{step}", table)
        low, high = (low, middle) if ok else (middle, high)
    return high


def dynamic_main(args):
    table = settings()
    point = chosen_point(table)
    least = least_regenerating(point, SLOW, Path(args.out) / "dynamic", table)
    margin = table["dynamic"]["margin"]
    print(f"{point.label()} at {SLOW} regenerates to 90% of its DC swing within half a "
          f"{table['design_ghz']:g} GHz period from {least:.1f} mV per side")
    print(f"least_regenerating_mv = {least:.1f}")
    print(f"with margin {margin:g}: {least * margin:.1f} mV (stated {table['dynamic']['least_swing_mv']:g} mV)")
    if least * margin > table["dynamic"]["least_swing_mv"] + 1e-9:
        raise SizingError("the stated dynamic least swing is below the run's figure with its margin")


# report of a search

def search_table(rows, design_ghz):
    """reStructuredText list-table of the search, least core energy first."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - point (I0 uA, swing mV, D, A, B and clock pair um, hold um per uA, buffer share, LC mV, form)",
             "     - f_max at slow (GHz)",
             f"     - least swing per side at {design_ghz:g} GHz (mV)",
             "     - core energy at 2.0 GHz (fJ)",
             "     - clock swing per side at 2.0 GHz (mV)",
             "     - checks"]
    for row in sorted(rows, key=lambda row: (row["core_fj"], row["label"])):
        point = row["point"]
        f_max = row["verdict"] if row["f_max_ghz"] is None else f"{row['f_max_ghz']:.3f}"
        lines += [f"   * - {point['i0_ua']:g}, {point['swing_mv']:g}, {point['input_um']:g}, {point['a_um']:g}, "
                  f"{point['b_um']:g}, {point['clock_um']:g}, {point['hold_um_per_ua']:g}, {point['buffer_share']:g}, "
                  f"{point['shift_mv']:g}, {point['form'].replace('_', ' ')}",
                  f"     - {f_max}",
                  f"     - {row['least_swing_mv']:.0f}",
                  f"     - {row['core_fj']:.0f}",
                  f"     - {row['clock_swing_mv']:.0f}",
                  f"     - {'met' if row['eligible'] else '; '.join(row['missed'])}"]
    return lines


def report_main(args):
    table = settings()
    path = Path(args.out) / "search.json"
    if not path.is_file():
        raise SizingError(f"no search results {path}; run python3 -m knurl.sizing search first")
    data = json.loads(path.read_text())
    rows = data["rows"]
    lines = [".. generated by python3 -m knurl.sizing report from the results of python3 -m knurl.sizing search; "
             "do not edit", "",
             f"{len(rows)} points at {SLOW}, {data['seconds']:.0f} s on {data['workers']} workers.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - round", "     - axis", "     - from", "     - to"]
    for step in data["steps"]:
        lines += [f"   * - {step['round']}", f"     - {step['axis']}", f"     - {step['from']}", f"     - {step['to']}"]
    lines += ["", f"Best point {data['best']}, chosen or nearest point {data['chosen']}.", ""]
    lines += search_table(rows, table["design_ghz"]) + [""]
    Path(args.report).write_text("\n".join(lines))
    print(f"wrote {args.report}")


# wiring of the drawn cells against the bench

WIRED = {
    "cml_latch": {net: (net,) for net in ("D", "D_N", "CK", "CK_N", "CKI", "CKI_N", "Q", "Q_N")},
    "cml_dff": {net: (net,) for net in ("D", "D_N", "CK", "CK_N", "CKI", "CKI_N", "M", "M_N", "Q", "Q_N")},
}


def net_totals(found):
    """Capacitance of each net to every other net and ground, in fF."""
    totals = {}
    for key, farads in found.items():
        for name in set(key):
            totals[name.upper()] = totals.get(name.upper(), 0.0) + farads * 1e15
    return totals


def wiring_table(point, drawn):
    """Rows (cell, net, bench fF, drawn fF): the wiring that the bench gives each net of the drawn
    cells at the point, against the drawn cells' own, for drawn cells given as {cell: netlist path}."""
    ratios = wiring_ratios(point, sizes(point))
    rows = []
    for cell, path in drawn.items():
        if cell not in WIRED:
            raise SizingError(f"the bench gives no wiring for {cell}")
        try:
            _, found = symmetry.read_netlist(path, cell)
        except symmetry.SymmetryError as error:
            raise SizingError(str(error)) from None
        totals = net_totals(found)
        bench = net_totals(coupling(cell))
        for net, sources in WIRED[cell].items():
            if net not in totals:
                raise SizingError(f"{path} has no wiring on {net}")
            rows.append((cell, net, ratios[cell] * sum(bench[source] for source in sources), totals[net]))
    return rows


def wiring_main(args):
    point = chosen_point()
    drawn = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in WIRED}
    print(f"wiring per net: the bench at {point.label()} against the drawn cells")
    for cell, net, bench, found in wiring_table(point, drawn):
        print(f"{cell} {net}: bench {bench:.2f} fF, drawn {found:.2f} fF ({found / bench - 1:+.0%})")


def buffers_main(args):
    point = drawn_point()
    size = sizes(point)
    print(f"buffer tails at {point.label()}, each carrying its current at slow")
    for kind, entry in size["buffers"].items():
        print(f"{kind} buffer: {entry['ua']:g} uA, tail {entry['tail']:.3f} um, "
              f"{entry['tail'] / entry['ua']:.4f} um per uA")


def b_pair_table(path=cml_spec.SPEC):
    """[sizing.b_pair]: the B pair densities to try, rising, and the margin over the least swing."""
    table = settings(path).get("b_pair")
    if not isinstance(table, dict):
        raise SizingError("[sizing] has no b_pair table")
    grid, margin = table.get("grid_um_per_ua"), table.get("margin_mv")
    if (not isinstance(grid, list) or not grid
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 for value in grid)
            or any(second <= first for first, second in zip(grid, grid[1:]))):
        raise SizingError("sizing.b_pair.grid_um_per_ua must be rising densities above zero")
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or margin < 0:
        raise SizingError(f"sizing.b_pair.margin_mv must be a number of at least zero, found {margin!r}")
    return grid, float(margin)


def least_b_pair(swings, least_mv, margin_mv):
    """The least density whose A·B = 1 swing clears the least swing by the margin; swings maps each
    density to that swing in mV."""
    for density in sorted(swings):
        if swings[density] >= least_mv + margin_mv:
            return density
    raise SizingError(f"no B pair density of {sorted(swings)} clears {least_mv:g} mV by {margin_mv:g} mV "
                      f"(best {max(swings.values()):.1f} mV)")


def b_pair_main(args):
    grid, margin = b_pair_table()
    point = drawn_point()
    least = cml_spec.load().least["cml_dffand"]["swing_bcs_mv"]
    swings = {}
    print(f"merged-AND master at {point.label()}, B at L1, CK at L1 through its own buffer, ss with rppd bcs")
    for density in grid:
        trial = replace(point, b_um=round(density * point.i0_ua, 4))
        figures = and_dc(trial, "slow_rppd_bcs", Path(args.out) / "b_pair" / f"{density:g}")
        swings[density] = figures["and_high_mv"]
        print(f"b {density:g} um per uA ({trial.b_um:g} um): A·B = 1 swing {figures['and_high_mv']:.1f} mV, "
              f"A·B = 0 {-figures['and_low_mv']:.1f} mV, tail {figures['tail_vds_v']:.3f} V")
    chosen = least_b_pair(swings, least, margin)
    print(f"b_um_per_ua = {chosen:g}: the least density whose A·B = 1 swing clears {least:g} mV by {margin:g} mV")


def floorplan_main(args):
    point = chosen_point()
    plan, _ = trunks_for(point)
    print(f"floorplan at {point.label()}")
    floorplan.report(plan)


# calibration against the extracted latch

def calibration(out, workers, corner=SLOW):
    """Two bench latches at the drawn point against two extracted cml_latch cells, each pair as the
    toggle search's divide-by-2: top dividing frequency and least swing per side at 2.0 GHz."""
    from knurl import toggle
    out = Path(out)
    point = drawn_point()
    model = out / "model" / "cml_latch.spice"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(f"* bench latch at {point.label()}, written by python3 -m knurl.sizing calibrate\n"
                     + clocked_latch_subckt("cml_latch", sizes(point), coupling("cml_latch", EXTRACTED), 1.0) + "\n")
    figures = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool, ThreadPoolExecutor(max_workers=2) as searchers:
        results = list(searchers.map(lambda item: toggle.toggle("cml_latch", corner, pool, out / item[0], item[1]),
                                     [("extracted", EXTRACTED), ("model", model)]))
    for name, result in zip(("extracted", "model"), results):
        design = [entry for entry in result["points"] if abs(entry["frequency_ghz"] - TWO_GHZ) < 1e-9]
        if not design:
            raise SizingError(f"the {name} divide-by-2 has no run at 2.0 GHz")
        figures[name] = {"rate_ghz": result["rate_ghz"], "least_swing_mv": design[0]["least_swing_mv"]}
    return figures


def agreement(figures, tolerance_pct):
    """Per figure, the model's difference from the extracted cells in percent, and whether it is within."""
    rows = {}
    for key in ("rate_ghz", "least_swing_mv"):
        extracted, model = figures["extracted"][key], figures["model"][key]
        if not extracted or extracted <= 0:
            raise SizingError(f"extracted {key} is {extracted!r}")
        difference = (model - extracted) / extracted * 100
        rows[key] = (extracted, model, difference, abs(difference) <= tolerance_pct)
    return rows


def calibrate_main(args):
    table = settings()
    figures = calibration(Path(args.out) / "calibration", args.workers)
    failed = []
    for key, (extracted, model, difference, within) in agreement(figures, table["calibration_pct"]).items():
        print(f"{'met ' if within else 'FAIL'} {key}: extracted {extracted:.4g}, bench {model:.4g}, "
              f"{difference:+.1f}% (within {table['calibration_pct']:g}%)")
        if not within:
            failed.append(key)
    print(work_line("calibration"))
    if failed:
        raise SizingError(f"the bench latch differs from the extracted cml_latch in {', '.join(failed)}")


COMMANDS = {"search": search_main, "point": point_main, "figures": figures_main, "stages": stages_main,
            "confirm": confirm_main, "sensitivity": sensitivity_main, "classes": classes_main,
            "dynamic": dynamic_main, "report": report_main, "wiring": wiring_main, "floorplan": floorplan_main,
            "buffers": buffers_main, "bpair": b_pair_main,
            "calibrate": calibrate_main}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing bench of the 4/5 prescaler slice")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--devices", default="multiplier", choices=["multiplier", "fingers"])
    parser.add_argument("--report", default=str(ROOT / "doc" / "sizing_search.rst"))
    parser.add_argument("--pending", default=None, help="pending list whose sizing row is a listed miss")
    parser.add_argument("--drawn", action="store_true", help="figures: the point of [bias], as the cells are drawn")
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.command](args)
    except (SizingError, SliceError, sweep.SweepError, measure.MeasureError, ngspice.SpiceError,
            channel.ChannelError, floorplan.FloorplanError, cml_spec.SpecError, loopgain.LoopError) as error:
        raise SystemExit(f"sizing: {error}")


if __name__ == "__main__":
    sys.exit(main())
