import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from knurl import characterise, config, measure, ngspice
from knurl import spec as cml_spec
from knurl.benchdeck import DeckError, check_netlist, corner_arguments
from knurl.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "convergence"

REFERENCE_STEP = 1e-12
# boundaries are found to this resolution, from a bracket about the table's value: the table lies
# on the passing side of its boundary, within the characteriser's resolution of it
RESOLUTION = 0.25e-12
BRACKET_BELOW = 4e-12
BRACKET_ABOVE = 2e-12
# a setting has converged where its boundaries lie within this of those of the finer setting
CONVERGED_PS = 0.5
# with the stored bit equal to the old data, a hold must work this far short of its table
EQUAL_SHORT = 2 * characterise.RESOLUTION_NS * 1e-9


class ConvergenceError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    """One constraint of a characterised library at one slew, in the history that set it."""
    pin: str
    kind: str
    data_rises: bool
    slew: float
    value: float
    history: characterise.History

    @property
    def worst(self):
        return self.history.label

    @property
    def key(self):
        return self.pin, self.kind, self.data_rises

    def describe(self):
        return f"{self.pin} {self.kind} {'rise' if self.data_rises else 'fall'} {self.slew * 1e12:g} ps"


def entries_of(path, cell):
    """Every constraint of a characterisation result, one Entry per slew."""
    path = Path(path)
    if not path.is_file():
        raise ConvergenceError(f"no characterisation result {path}; run make characterise first")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ConvergenceError(f"{path} is not JSON: {error}") from None
    if result.get("cell") != cell or not result.get("constraints"):
        raise ConvergenceError(f"{path} holds no constraints of {cell}")
    recipe = characterise.family(cell)
    found = []
    for constraint in result["constraints"]:
        try:
            rows = zip(constraint["slews_ns"], constraint["values_ns"], constraint["worst"], strict=True)
            for slew, value, worst in rows:
                if not (isinstance(value, (int, float)) and math.isfinite(value)):
                    raise ConvergenceError(f"{path}: a {constraint['kind']} of {value}")
                history = characterise.history_named(recipe, worst, constraint["kind"])
                found.append(Entry(constraint["pin"], constraint["kind"], bool(constraint["data_rises"]), slew * 1e-9,
                                   value * 1e-9, history))
        except (KeyError, TypeError, ValueError) as error:
            raise ConvergenceError(f"{path}: a constraint without its slews, values and worst histories ({error})") \
                from None
    return found


@dataclass(frozen=True)
class Setting:
    """The largest step and running lead-in of one search of the study."""
    name: str
    step: float
    running_ns: float


TABLE = Setting("table", characterise.CONSTRAINT_STEP, characterise.RUNNING_NS)
FINE = Setting("fine step", REFERENCE_STEP, characterise.RUNNING_NS)
LONGER = Setting("longer clock", characterise.CONSTRAINT_STEP, 2 * characterise.RUNNING_NS)


def settings_of(entry):
    """The settings in which an entry's boundary is searched: the table's own, a finer step, and for
    a running history a clock that runs twice as long."""
    return [TABLE, FINE] + ([LONGER] if entry.history.running else [])


def search_job(cell, corner, netlist, folder, slew, setting, entries):
    """Boundaries of entries at one slew in one setting, as passing ends in s."""
    ctx = characterise.context(cell, corner, folder, netlist)
    with ngspice.Sessions() as sessions:
        search = characterise.ConstraintSearch(ctx, slew, sessions, setting.step, setting.running_ns, RESOLUTION,
                                               Path(folder) / "search")
        brackets = [measure.Bracket(entry.value - BRACKET_BELOW, entry.value + BRACKET_ABOVE) for entry in entries]
        return search.search([entry.key for entry in entries], [entry.history for entry in entries], brackets)


def skipped(recipe):
    """The histories that the recipe's hold searches leave out."""
    return [history for history in recipe.histories if history not in recipe.histories_of("hold")]


def equal_job(cell, corner, netlist, folder, slew, entries):
    """Verdicts of every hold of entries in the histories that the hold searches leave out (those with
    the stored bit equal to the old data), EQUAL_SHORT short of the table, as [(entry, history label, works)]."""
    ctx = characterise.context(cell, corner, folder, netlist)
    recipe = characterise.family(cell)
    with ngspice.Sessions() as sessions:
        search = characterise.ConstraintSearch(ctx, slew, sessions, folder=Path(folder) / "search")
        found = []
        for rises in (True, False):
            checks = [(entry, history) for entry in entries if entry.data_rises == rises
                      for history in skipped(recipe)]
            if checks:
                verdicts = search.run([search.trial(entry.key, entry.value - EQUAL_SHORT, history)
                                       for entry, history in checks])
                found += [(entry, history.label, works) for (entry, history), works in zip(checks, verdicts)]
        return found


def plan(cell, corner, entries):
    """Jobs of one cell and corner: (name, slew, setting or None, entries), one search per slew and
    setting, and one equal-bit check per slew where the recipe's hold searches leave out a history."""
    recipe = characterise.family(cell)
    jobs = []
    for slew in sorted({entry.slew for entry in entries}):
        at = [entry for entry in entries if entry.slew == slew]
        for setting in (TABLE, FINE, LONGER):
            chosen = [entry for entry in at if setting in settings_of(entry)]
            if chosen:
                jobs.append((f"{setting.name.replace(' ', '_')}_{slew * 1e12:g}ps", slew, setting, chosen))
        holds = [entry for entry in at if entry.kind == "hold"]
        if holds and skipped(recipe):
            jobs.append((f"equal_bit_{slew * 1e12:g}ps", slew, None, holds))
    return jobs


def judge(entries, boundaries, equal):
    """Rows of the study and its misses.

    boundaries maps (entry, setting name) to a passing end, equal lists (entry, history, works).
    A miss is a finer or longer setting more than CONVERGED_PS from the table setting, a table
    value below its own boundary by more than the study's resolution, or an equal-bit hold that
    fails short of its table.
    """
    rows, misses = [], []
    for entry in entries:
        names = [setting.name for setting in settings_of(entry)]
        missing = [name for name in names if (entry, name) not in boundaries]
        if missing:
            raise ConvergenceError(f"{entry.describe()}: no boundary in {', '.join(missing)}")
        values = {name: boundaries[(entry, name)] for name in names}
        for name, value in values.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ConvergenceError(f"{entry.describe()}: a boundary of {value} in {name}")
        base = values[TABLE.name]
        moved = {name: value - base for name, value in values.items() if name != TABLE.name}
        row = {"entry": entry.describe(), "worst": entry.worst, "table_ps": entry.value * 1e12,
               "boundary_ps": {name: value * 1e12 for name, value in values.items()},
               "moved_ps": {name: value * 1e12 for name, value in moved.items()}}
        rows.append(row)
        for name, value in moved.items():
            if abs(value) > CONVERGED_PS * 1e-12:
                misses.append(f"{entry.describe()}: {name} moves the boundary {value * 1e12:+.2f} ps")
        if entry.value < base - RESOLUTION - 1e-15:
            misses.append(f"{entry.describe()}: table {entry.value * 1e12:.2f} ps lies below its boundary "
                          f"{base * 1e12:.2f} ps")
    for entry, label, works in equal:
        if not works:
            misses.append(f"{entry.describe()}: fails in history {label} {EQUAL_SHORT * 1e12:g} ps short of its table")
    return rows, misses


def largest(rows, name):
    """The row whose setting name moved its boundary the most, and by how much (ps)."""
    moved = [(abs(row["moved_ps"][name]), row) for row in rows if name in row["moved_ps"]]
    if not moved:
        return None, 0.0
    size, row = max(moved, key=lambda pair: pair[0])
    return row, size


def study(cells, corners, workers, out):
    out = Path(out)
    tasks, entries = [], {}
    for cell in cells:
        source = ROOT / "build" / "extracted" / f"{cell}.spice"
        netlist = characterise.merged_netlist(check_netlist(source, cell, config.cell(cell).ports),
                                              out / cell / f"{cell}.spice")
        for corner in corners:
            found = entries_of(ROOT / "build" / "char" / cell / f"{corner}.json", cell)
            entries[(cell, corner)] = found
            for name, slew, setting, chosen in plan(cell, corner, found):
                folder = out / cell / corner / name
                if setting is None:
                    tasks.append(((cell, corner, None), chosen,
                                  (equal_job, cell, corner, str(netlist), folder, slew, chosen)))
                else:
                    tasks.append(((cell, corner, setting.name), chosen,
                                  (search_job, cell, corner, str(netlist), folder, slew, setting, chosen)))

    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        started = [pool.submit(characterise.timed, *task[2]) for task in tasks]
        results = [future.result() for future in started]

    report, misses, runs, seconds = {}, [], 0, 0.0
    for (cell, corner), found in entries.items():
        boundaries, equal = {}, []
        for ((task_cell, task_corner, name), chosen, _), (result, count, spent) in zip(tasks, results):
            if (task_cell, task_corner) != (cell, corner):
                continue
            runs, seconds = runs + count, seconds + spent
            if name is None:
                equal += result
            else:
                boundaries.update({(entry, name): value for entry, value in zip(chosen, result)})
        rows, found_misses = judge(found, boundaries, equal)
        report[f"{cell} {corner}"] = {"rows": rows, "equal_bit": [[entry.describe(), label, works]
                                                                  for entry, label, works in equal],
                                      "misses": found_misses}
        misses += [f"{cell} {corner} {miss}" for miss in found_misses]
        for row in rows:
            moved = "  ".join(f"{name} {value:+.2f}" for name, value in row["moved_ps"].items())
            print(f"{cell} {corner} {row['entry']:<22} {row['worst']:<16} table {row['table_ps']:7.2f} "
                  f"boundary {row['boundary_ps'][TABLE.name]:7.2f}  {moved}")
    for name in (FINE.name, LONGER.name):
        rows = [row for part in report.values() for row in part["rows"]]
        row, size = largest(rows, name)
        if row is not None:
            print(f"largest move with the {name}: {size:.2f} ps ({row['entry']}, {row['worst']})")
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    print(f"convergence study: {runs} ngspice runs, {seconds:.0f} worker-seconds on {workers} workers")
    return misses


def main(argv=None):
    args = corner_arguments("constraint boundaries of the built library at a finer step and a longer running clock",
                            OUT, argv)
    try:
        corners = args.corner or [corner.name for corner in cml_spec.load().corners]
        misses = study(args.cells, corners, args.workers, args.out)
    except (ConvergenceError, CharacteriseError, DeckError, measure.MeasureError, ngspice.SpiceError,
            config.ConfigError, cml_spec.SpecError) as error:
        raise SystemExit(f"convergence: {error}")
    for miss in misses:
        print(f"miss: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
