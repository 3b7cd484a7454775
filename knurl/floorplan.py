import argparse
import itertools
import math
import sys
import time
from dataclasses import dataclass, field

from knurl.template import SITE

BUDGET = 50.0
BUDGETED = ("Q3", "CK")
CELLS = ("cml_dffand", "cml_dff", "cml_buf_1", "cml_buf_2", "cmos_to_cml")
SITE_NM = round(SITE * 1000)

# pin x as a fraction of cell width, a model until the cells are drawn: a flip-flop's inputs sit
# over its master, CK over its own clock buffer and Q over its slave
PINS = {
    "cml_dffand": {"A": 0.25, "B": 0.25, "CK": 0.5, "Q": 0.75},
    "cml_dff": {"D": 0.25, "CK": 0.5, "Q": 0.75},
    "cml_buf_1": {"A": 0.5, "Y": 0.5},
    "cml_buf_2": {"A": 0.5, "Y": 0.5},
    "cmos_to_cml": {"A": 0.5, "Y": 0.5},
}

FLIP_FLOPS = ("FF1", "FF2", "FF3")
MOVABLE = ("FF1", "FF2", "FF3", "BUFI", "BUFO")
ENTRY = "MCIN"
INPUT = None
INSTANCES = {"FF1": "cml_dffand", "FF2": "cml_dffand", "FF3": "cml_dff", "BUFI": "cml_buf_2", "BUFO": "cml_buf_1",
             ENTRY: "cmos_to_cml"}

# FF2 takes Q3 and Q1 crossed; the Metal4 crossover adds no trunk length
NETS = {
    "Q1": (("FF1", "Q"), ("FF2", "B")),
    "Q2": (("FF2", "Q"), ("FF3", "D"), ("BUFO", "A")),
    "Q3": (("FF3", "Q"), ("FF1", "A"), ("FF2", "A")),
    "CK": (("BUFI", "Y"), ("FF1", "CK"), ("FF2", "CK"), ("FF3", "CK")),
    "CLK": ((INPUT, "CLK"), ("BUFI", "A")),
    "MC": (("MCIN", "Y"), ("FF1", "B")),
}


class FloorplanError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    rows: tuple
    lengths: dict
    origins: dict
    width: float
    budget: float = BUDGET
    searched: int = field(default=0, compare=False)

    @property
    def worst(self):
        return max(self.lengths[net] for net in BUDGETED)

    @property
    def total(self):
        return round(sum(self.lengths.values()), 3)

    @property
    def meets(self):
        return not over_budget(self.lengths, self.budget)


def nm(um):
    return round(um * 1000)


def over_budget(lengths, budget=BUDGET):
    return [net for net in BUDGETED if nm(lengths[net]) > nm(budget)]


def sites(widths):
    missing = [cell for cell in CELLS if cell not in widths]
    if missing:
        raise FloorplanError(f"no width given for {', '.join(missing)}")
    unknown = sorted(str(cell) for cell in widths if cell not in CELLS)
    if unknown:
        raise FloorplanError(f"width given for unknown cell {', '.join(unknown)}")
    counts = {}
    for cell in CELLS:
        try:
            width = float(widths[cell])
        except (TypeError, ValueError):
            raise FloorplanError(f"{cell} width {widths[cell]!r} is not a number") from None
        count = round(width / SITE) if math.isfinite(width) else 0
        if count < 1 or abs(count * SITE - width) > 1e-6:
            raise FloorplanError(f"{cell} width {widths[cell]} um is not a whole number of {SITE} um sites")
        counts[cell] = count
    return counts


def pin_x(width, fraction, flipped):
    """Pin x in nm from the cell's left edge; an x-flip mirrors it about the cell centre."""
    x = round(width * fraction)
    return width - x if flipped else x


class Slice:
    def __init__(self, widths, pins=PINS):
        counts = sites(widths)
        self.cells = dict(INSTANCES)
        self.size = {name: counts[cell] * SITE_NM for name, cell in self.cells.items()}
        self.offsets = {}
        for name, cell in self.cells.items():
            if cell not in pins:
                raise FloorplanError(f"pin table has no entry for {cell}")
            for flipped in (False, True):
                self.offsets[name, flipped] = {pin: pin_x(self.size[name], fraction, flipped)
                                               for pin, fraction in pins[cell].items()}
        for net, ends in NETS.items():
            for name, pin in ends:
                if name is not INPUT and pin not in self.offsets[name, False]:
                    raise FloorplanError(f"pin table has no {pin} on {self.cells[name]} for net {net}")

    def check(self, rows):
        placed = sorted(name for row in rows for name, _ in row)
        if placed != sorted(self.cells):
            raise FloorplanError(f"rows must hold each of {', '.join(sorted(self.cells))} once, got {placed}")

    def origins(self, rows):
        origins = {}
        for row in rows:
            x = 0
            for name, flipped in row:
                origins[name] = x
                x += self.size[name]
        return origins

    def lengths(self, rows):
        """Trunk span in nm per net from its leftmost to its rightmost pin, over every row."""
        # the horizontal Metal3 trunk only: vertical Metal2 branches to the pins are left out
        pins = {INPUT: {"CLK": 0}}
        for row in rows:
            x = 0
            for name, flipped in row:
                pins[name] = {pin: x + offset for pin, offset in self.offsets[name, flipped].items()}
                x += self.size[name]
        spans = {}
        for net, ends in NETS.items():
            xs = [pins[name][pin] for name, pin in ends]
            spans[net] = max(xs) - min(xs)
        return spans

    def row_width(self, row):
        return sum(self.size[name] for name, _ in row)

    def plan(self, rows, budget=BUDGET, searched=0):
        self.check(rows)
        return Plan(rows=tuple(tuple(row) for row in rows),
                    lengths={net: span / 1000 for net, span in self.lengths(rows).items()},
                    origins={name: x / 1000 for name, x in self.origins(rows).items()},
                    width=max(self.row_width(row) for row in rows) / 1000,
                    budget=budget, searched=searched)


def trunks(rows, widths, pins=PINS):
    """Trunk lengths in um of a placement given as rows of (instance, x-flipped), lower row first."""
    return Slice(widths, pins).plan(rows).lengths


def label(order, flips):
    flipped = dict(zip(FLIP_FLOPS, flips))
    return tuple((name, flipped.get(name, False)) for name in order)


def candidates():
    """Every one-row and two-row floorplan, MCIN at the left end of the lower row."""
    flips = list(itertools.product((False, True), repeat=len(FLIP_FLOPS)))
    entry = ((ENTRY, False),)
    for order in itertools.permutations(MOVABLE):
        for flip in flips:
            yield (entry + label(order, flip),)

    # rows differ only in y, so MCIN stays in the lower row and the mirror-image plans are not repeated
    for count in range(1, len(MOVABLE) + 1):
        for upper in itertools.combinations(MOVABLE, count):
            lower = tuple(name for name in MOVABLE if name not in upper)
            for lower_order in itertools.permutations(lower):
                for upper_order in itertools.permutations(upper):
                    for flip in flips:
                        yield (entry + label(lower_order, flip), label(upper_order, flip))


def choose(widths, pins=PINS, budget=BUDGET):
    """Floorplan with the least total trunk length within budget, one row first; else the least worst trunk."""
    bench = Slice(widths, pins)
    limit = nm(budget)
    best = None
    searched = 0
    for rows in candidates():
        searched += 1
        spans = bench.lengths(rows)
        worst = max(spans[net] for net in BUDGETED)
        total = sum(spans.values())
        width = max(bench.row_width(row) for row in rows)
        if worst <= limit:
            key = (0, len(rows), total, width, rows)
        else:
            key = (1, worst, total, len(rows), width, rows)
        if best is None or key < best:
            best = key
    return bench.plan(best[-1], budget, searched)


def row_text(plan, row):
    return "  ".join(f"{name}{'*' if flipped else ''}@{plan.origins[name]:.2f}" for name, flipped in row)


def report(plan, out=None):
    out = out or sys.stdout
    rows = "one row" if len(plan.rows) == 1 else "two rows"
    verdict = "met" if plan.meets else "NOT met"
    print(f"floorplan: {rows}, slice width {plan.width:.2f} um, "
          f"budget {verdict}", file=out)
    names = ["row"] if len(plan.rows) == 1 else ["lower row", "upper row (mirrored in y)"]
    for name, row in zip(names, plan.rows):
        print(f"  {name}: {row_text(plan, row)}", file=out)
    print("  (* x-flipped, @ left edge in um)", file=out)
    print(f"  {'trunk':6}{'length um':>11}{'budget um':>11}", file=out)
    over = over_budget(plan.lengths, plan.budget)
    for net, length in plan.lengths.items():
        if net in BUDGETED:
            state = "OVER" if net in over else "ok"
            print(f"  {net:6}{length:11.2f}{plan.budget:11.2f}  {state}", file=out)
        else:
            print(f"  {net:6}{length:11.2f}", file=out)
    print(f"  total {plan.total:.2f} um, largest budgeted {plan.worst:.2f} um", file=out)


def parse_widths(items):
    widths = {}
    for item in items:
        for entry in item.split(","):
            if not entry.strip():
                continue
            cell, equals, value = entry.partition("=")
            if not equals:
                raise FloorplanError(f"width {entry.strip()!r} is not of the form cell=um")
            try:
                widths[cell.strip()] = float(value)
            except ValueError:
                raise FloorplanError(f"width {entry.strip()!r} is not a number") from None
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(description="choose the prescaler slice floorplan for given cell widths")
    parser.add_argument("--widths", nargs="+", required=True, help="cell=um pairs, separated by commas or spaces")
    parser.add_argument("--budget", type=float, default=BUDGET)
    args = parser.parse_args(argv)
    try:
        start = time.monotonic()
        plan = choose(parse_widths(args.widths), budget=args.budget)
        elapsed = time.monotonic() - start
    except FloorplanError as error:
        raise SystemExit(f"floorplan: {error}")
    report(plan)
    print(f"searched {plan.searched} floorplans in {elapsed:.2f} s")


if __name__ == "__main__":
    sys.exit(main())
