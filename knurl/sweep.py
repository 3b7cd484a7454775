import math
from numbers import Real

from knurl import measure

POINT = ("i0_ua", "swing_mv", "input_um", "clock_um", "buffer_drive")
FIGURES = ("f_max_ghz", "least_swing_mv", "core_current_ua", "dc_ok")


class SweepError(Exception):
    pass


def _number(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _check(record):
    if not isinstance(record, dict) or not isinstance(record.get("point"), dict):
        raise SweepError(f"a point record must be a dict holding a point dict: {record!r}")
    point = record["point"]
    missing = [key for key in FIGURES if key not in record] + [key for key in POINT if key not in point]
    if missing:
        raise SweepError(f"point record {point!r} lacks {', '.join(missing)}")
    garbled = [key for key in POINT if not _number(point[key])]
    if record["f_max_ghz"] is not None and not (_number(record["f_max_ghz"]) and record["f_max_ghz"] > 0):
        garbled.append("f_max_ghz")
    if not _number(record["least_swing_mv"]):
        garbled.append("least_swing_mv")
    if not (_number(record["core_current_ua"]) and record["core_current_ua"] > 0):
        garbled.append("core_current_ua")
    if not isinstance(record["dc_ok"], bool):
        garbled.append("dc_ok")
    if garbled:
        raise SweepError(f"point record {point!r} has garbled {', '.join(garbled)}")


def _values(record):
    return tuple(record["point"][key] for key in POINT)


def describe(record):
    point = " ".join(f"{key}={record['point'][key]:g}" for key in POINT)
    f_max = "none" if record["f_max_ghz"] is None else f"{record['f_max_ghz']:g} GHz"
    return (f"{point}: f_max {f_max}, least swing {record['least_swing_mv']:g} mV, "
            f"core {record['core_current_ua']:g} uA, dc {'ok' if record['dc_ok'] else 'fails'}")


def qualifies(record, design_ghz, dynamic_least_mv):
    """Whether the point divides at design_ghz or above with the dynamic least swing and meets its DC least swing."""
    _check(record)
    return (record["f_max_ghz"] is not None and record["f_max_ghz"] >= design_ghz
            and record["least_swing_mv"] >= dynamic_least_mv and record["dc_ok"])


def choose(records, design_ghz, dynamic_least_mv, current_band_pct=2.0):
    """The qualifying point of least core current, or the fastest within current_band_pct of it."""
    if not records:
        raise SweepError("no point records to choose from")
    if current_band_pct < 0:
        raise SweepError(f"current band {current_band_pct:g}% is negative")
    passing = [record for record in records if qualifies(record, design_ghz, dynamic_least_mv)]
    if not passing:
        raise SweepError(nearest(records, design_ghz, dynamic_least_mv))
    least = min(record["core_current_ua"] for record in passing)
    band = [record for record in passing if record["core_current_ua"] <= least * (1 + current_band_pct / 100)]
    return min(band, key=lambda record: (-record["f_max_ghz"], record["core_current_ua"], _values(record)))


def nearest(records, design_ghz, dynamic_least_mv, count=3):
    """Why no point qualifies: the fastest points and those short only of the dynamic least swing."""
    dividing = sorted((record for record in records if record["f_max_ghz"] is not None),
                      key=lambda record: (-record["f_max_ghz"], _values(record)))
    if not dividing:
        return f"none of the {len(records)} points divides at any frequency"
    swing_only = [record for record in dividing if record["f_max_ghz"] >= design_ghz and record["dc_ok"]
                  and record["least_swing_mv"] < dynamic_least_mv]
    lines = [f"no point divides at {design_ghz:g} GHz with {dynamic_least_mv:g} mV and its DC least swing"]
    lines += ["fastest " + describe(record) for record in dividing[:count]]
    lines += ["short of swing only " + describe(record) for record in swing_only]
    return "\n".join(lines)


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
