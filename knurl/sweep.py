import math
from numbers import Real

from knurl import measure

FIGURES = ("f_max_ghz", "least_swing_mv", "core_fj", "eligible", "divides_at_two")


class SweepError(Exception):
    pass


def _number(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _check(record):
    if not isinstance(record, dict) or not isinstance(record.get("point"), dict):
        raise SweepError(f"a point record must be a dict holding a point dict: {record!r}")
    missing = [key for key in FIGURES + ("label",) if key not in record]
    if missing:
        raise SweepError(f"point record {record.get('label', record['point'])!r} lacks {', '.join(missing)}")
    garbled = []
    if record["f_max_ghz"] is not None and not (_number(record["f_max_ghz"]) and record["f_max_ghz"] > 0):
        garbled.append("f_max_ghz")
    if not _number(record["least_swing_mv"]):
        garbled.append("least_swing_mv")
    if not (_number(record["core_fj"]) and record["core_fj"] > 0):
        garbled.append("core_fj")
    for key in ("eligible", "divides_at_two"):
        if not isinstance(record[key], bool):
            garbled.append(key)
    if not isinstance(record["label"], str):
        garbled.append("label")
    if garbled:
        raise SweepError(f"point record {record['label']!r} has garbled {', '.join(garbled)}")


def describe(record):
    f_max = "none" if record["f_max_ghz"] is None else f"{record['f_max_ghz']:.3f} GHz"
    return (f"{record['label']}: f_max {f_max}, least swing {record['least_swing_mv']:.0f} mV, "
            f"core {record['core_fj']:.0f} fJ at 2.0 GHz, {'eligible' if record['eligible'] else 'not eligible'}")


def qualifies(record, design_ghz, dynamic_least_mv):
    """Whether the point meets its DC, class and loop-gain checks and divides at design_ghz or
    above with every latch output at the dynamic least swing."""
    _check(record)
    return (record["eligible"] and record["f_max_ghz"] is not None and record["f_max_ghz"] >= design_ghz
            and record["least_swing_mv"] >= dynamic_least_mv)


def rank(record, design_ghz, dynamic_least_mv):
    """Sort key, best first: qualifying points by core energy, then eligible points by falling
    f_max, then eligible points that never divide, then the rest."""
    if qualifies(record, design_ghz, dynamic_least_mv):
        return (0, record["core_fj"], 0.0, record["label"])
    if record["eligible"] and record["f_max_ghz"] is not None:
        return (1, -record["f_max_ghz"], record["core_fj"], record["label"])
    if record["eligible"]:
        return (2, record["core_fj"], 0.0, record["label"])
    return (3, -(record["f_max_ghz"] or 0.0), record["core_fj"], record["label"])


def choose(records, design_ghz, dynamic_least_mv, energy_band_pct=2.0):
    """The qualifying point of least core energy, or the fastest within energy_band_pct of it."""
    if not records:
        raise SweepError("no point records to choose from")
    if energy_band_pct < 0:
        raise SweepError(f"energy band {energy_band_pct:g}% is negative")
    passing = [record for record in records if qualifies(record, design_ghz, dynamic_least_mv)]
    if not passing:
        raise SweepError(f"no point of {len(records)} divides at {design_ghz:g} GHz with {dynamic_least_mv:g} mV "
                         f"and meets its DC, class and loop-gain checks")
    least = min(record["core_fj"] for record in passing)
    band = [record for record in passing if record["core_fj"] <= least * (1 + energy_band_pct / 100)]
    return min(band, key=lambda record: (-record["f_max_ghz"], record["core_fj"], record["label"]))


def nearest(records, share_pct=5.0):
    """Where no point qualifies: the eligible point of least core energy whose f_max is within
    share_pct of the highest f_max found, among the eligible points that divide at 2.0 GHz, where
    any does, else among all eligible points that divide somewhere."""
    if share_pct < 0:
        raise SweepError(f"share {share_pct:g}% is negative")
    for record in records:
        _check(record)
    dividing = [record for record in records if record["eligible"] and record["f_max_ghz"] is not None]
    if not dividing:
        raise SweepError(f"none of the {len(records)} points is eligible and divides at any frequency")
    at_two = [record for record in dividing if record["divides_at_two"]]
    pool = at_two or dividing
    best = max(record["f_max_ghz"] for record in pool)
    near = [record for record in pool if record["f_max_ghz"] >= best * (1 - share_pct / 100) - 1e-12]
    return min(near, key=lambda record: (record["core_fj"], -record["f_max_ghz"], record["label"]))


def step_search(start, axes, evaluate_many, key, rounds):
    """Moves one axis at a time from start, a dict of axis values: every value of the axis is
    evaluated with the others held, and the best record by key becomes the new point. Stops after
    rounds passes over the axes, or after a pass that moves nothing. evaluate_many takes a list of
    points and returns one record each; returns the final point, its record and every step."""
    if rounds < 1:
        raise SweepError(f"a search needs at least one round, not {rounds!r}")
    unknown = [axis for axis in axes if axis not in start]
    if unknown:
        raise SweepError(f"the start point has no value for {', '.join(unknown)}")
    for axis, values in axes.items():
        if not isinstance(values, (list, tuple)) or not values:
            raise SweepError(f"axis {axis} has no values")
    current = dict(start)
    (best,) = evaluate_many([current])
    steps = []
    for number in range(rounds):
        moved = False
        for axis, values in axes.items():
            candidates = [dict(current, **{axis: value}) for value in values]
            records = evaluate_many(candidates)
            if len(records) != len(candidates):
                raise SweepError(f"the evaluation returned {len(records)} records for {len(candidates)} points")
            winner = min(zip(records, candidates), key=lambda pair: key(pair[0]))
            moves = key(winner[0]) < key(best)
            steps.append({"round": number + 1, "axis": axis, "from": current[axis],
                          "to": winner[1][axis] if moves else current[axis],
                          "records": [record["label"] for record in records]})
            if moves:
                best, current, moved = winner[0], winner[1], True
        if not moved:
            break
    return current, best, steps


def energy_from_supply(time, current, start, stop, vdd, frequency):
    """Energy per input cycle in J: VDD times the average supply current over [start, stop], over frequency.

    current is the current drawn from the supply. ngspice gives a source's own current, which
    is negative where it delivers, so that must be negated first; a negative average fails.
    """
    if not frequency > 0:
        raise SweepError(f"frequency {frequency:g} Hz is not positive")
    average = measure.integral(time, current, start, stop) / (stop - start)
    if average <= 0:
        raise SweepError(f"average supply current {average:.4g} A is not positive")
    return vdd * average / frequency
