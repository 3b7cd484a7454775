import math
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


def _window(time, start, stop):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    return start, stop


def crossing(time, value, level, rising, start=None, stop=None):
    """First time in [start, stop] at which value passes level in the given direction.

    Samples are taken in order: those that end before start are passed over, and the search ends
    at the first later one that begins after stop."""
    start, stop = _window(time, start, stop)
    times = np.asarray(time, dtype=float)
    values = np.asarray(value, dtype=float)
    if len(values) < len(times):
        raise MeasureError(f"{len(values)} samples for {len(times)} times")
    values = values[:len(times)]
    if len(times) > 1:
        earlier, later = times[:-1], times[1:]
        before, after = values[:-1], values[1:]
        considered = ~(later < start)
        ended = np.flatnonzero(considered & (earlier > stop))
        limit = ended[0] if len(ended) else len(later)
        passed = (before < level) & (level <= after) if rising else (before > level) & (level >= after)
        for index in np.flatnonzero(considered[:limit] & passed[:limit]) + 1:
            low, high = values[index - 1], values[index]
            moment = times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
            if start <= moment <= stop:
                return moment
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start:.4g} and {stop:.4g} s")


def value_at(time, value, moment):
    # the simulator's last point may fall a rounding error short of the requested stop
    slack = 1e-6 * (time[-1] - time[0])
    if not time[0] - slack <= moment <= time[-1] + slack:
        raise MeasureError(f"time {moment:.4g} s lies outside the waveform")
    return float(np.interp(moment, time, value))


def integral(time, value, start, stop):
    """Trapezoid integral of value over [start, stop], with the ends interpolated."""
    start, stop = _window(time, start, stop)
    slack = 1e-6 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def edge(time, source, output, source_level, rising_in, start, stop, low_pct=20.0, high_pct=80.0):
    """Delay and slew of one output edge caused by one input edge.

    The output thresholds are shares of the swing that the output actually makes: from
    its value just before the input edge to its value at the end of the window.
    """
    t_in = crossing(time, source, source_level, rising_in, start, stop)
    before = value_at(time, output, start)
    after = value_at(time, output, stop)
    swing = after - before
    if abs(swing) < 1e-3:
        raise MeasureError(f"the output moves only {swing * 1e3:.3g} mV")
    rising = swing > 0
    mid = crossing(time, output, before + 0.5 * swing, rising, start, stop)
    low = crossing(time, output, before + low_pct / 100 * swing, rising, start, stop)
    high = crossing(time, output, before + high_pct / 100 * swing, rising, start, stop)
    return {"delay": mid - t_in, "slew": high - low, "rising": rising, "swing": abs(swing)}


def excursion(time, output, start, stop, swing):
    """Largest move of a standing output away from its value at start, as a share of swing."""
    if swing <= 0:
        raise MeasureError(f"swing {swing:.4g} V is not positive")
    start, stop = _window(time, start, stop)
    rest = value_at(time, output, start)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no samples inside the window")
    return float(np.max(np.abs(output[inside] - rest)) / swing)


def bisect_many(evaluate, failing, passing, count, resolution, check_ends=True):
    """Boundaries between failing and passing arguments of several searches run side by side.

    evaluate takes a list of arguments and returns, for each, True where the cell works.
    Each search halves its interval exactly count times, and the result is the passing end,
    which must lie within resolution of the failing end. With check_ends, both ends of every
    bracket are tried first. Without, every search must have seen at least one middle pass
    and one fail, which a bracket that holds no boundary never gives.
    """
    failing = list(failing)
    passing = list(passing)
    if len(failing) != len(passing) or not failing:
        raise MeasureError("a bisection needs one failing and one passing end for each search")
    if count < 1:
        raise MeasureError("a bisection needs at least one step")
    if check_ends:
        ends = list(evaluate(failing + passing))
        if len(ends) != 2 * len(failing):
            raise MeasureError(f"the evaluation returned {len(ends)} verdicts for {2 * len(failing)} arguments")
        for index, (fails, passes) in enumerate(zip(ends[:len(failing)], ends[len(failing):])):
            if fails:
                raise MeasureError(f"search {index} does not bracket: {failing[index]:.4g} already passes")
            if not passes:
                raise MeasureError(f"search {index} does not bracket: {passing[index]:.4g} still fails")
    seen = [set() for _ in failing]
    for _ in range(count):
        middles = [(low + high) / 2 for low, high in zip(failing, passing)]
        verdicts = list(evaluate(middles))
        if len(verdicts) != len(middles):
            raise MeasureError(f"the evaluation returned {len(verdicts)} verdicts for {len(middles)} arguments")
        for index, (middle, works) in enumerate(zip(middles, verdicts)):
            seen[index].add(bool(works))
            if works:
                passing[index] = middle
            else:
                failing[index] = middle
    if not check_ends:
        for index, verdicts in enumerate(seen):
            if verdicts != {True, False}:
                sense = "passed" if True in verdicts else "failed"
                raise MeasureError(f"search {index} does not bracket: every middle {sense}")
    for index, (low, high) in enumerate(zip(failing, passing)):
        if abs(high - low) > resolution:
            raise MeasureError(f"search {index} did not converge in {count} steps: interval "
                               f"{abs(high - low):.4g} is wider than {resolution:.4g}")
    return passing


def bisect(evaluate, failing, passing, count, resolution):
    """One search of bisect_many, with evaluate taking a single argument."""
    return bisect_many(lambda values: [evaluate(value) for value in values], [failing], [passing], count,
                       resolution)[0]


@dataclass
class Bracket:
    """One search of march_search: its ends, and whether each has been tried and gave its verdict."""
    failing: float
    passing: float
    failing_tried: bool = False
    passing_tried: bool = False

    def __post_init__(self):
        if not (math.isfinite(self.failing) and math.isfinite(self.passing)) or self.failing == self.passing:
            raise MeasureError(f"bracket {self.failing:.4g} to {self.passing:.4g} has no width")
        self.width = self.passing - self.failing


def march_search(evaluate, brackets, resolution, marches):
    """Boundaries between failing and passing arguments of several searches run side by side.

    Each search halves its bracket until it is no wider than resolution, and then tries any
    end that was never tried. An end that gives the other verdict shows that the boundary lies
    beyond it, and the search starts again from that end with a bracket of its first width
    beyond it, at most marches times. evaluate takes one argument per search, None where a
    search has nothing to try in that round, and returns one verdict per search, True where the
    cell works. Returns (failing, passing) per search, both tried, no farther apart than resolution.
    """
    if not brackets:
        raise MeasureError("a search needs at least one bracket")
    moved = [0] * len(brackets)
    while True:
        tries = []
        for bracket in brackets:
            if abs(bracket.passing - bracket.failing) > resolution:
                tries.append((bracket.failing + bracket.passing) / 2)
            elif not bracket.failing_tried:
                tries.append(bracket.failing)
            elif not bracket.passing_tried:
                tries.append(bracket.passing)
            else:
                tries.append(None)
        if all(value is None for value in tries):
            return [(bracket.failing, bracket.passing) for bracket in brackets]

        verdicts = list(evaluate(tries))
        if len(verdicts) != len(tries):
            raise MeasureError(f"the evaluation returned {len(verdicts)} verdicts for {len(tries)} searches")
        for index, (bracket, value, works) in enumerate(zip(brackets, tries, verdicts)):
            if value is None:
                continue
            if not isinstance(works, (bool, np.bool_)):
                raise MeasureError(f"search {index} got the verdict {works!r} at {value:.4g}")
            middle = abs(bracket.passing - bracket.failing) > resolution
            if works and (middle or value == bracket.passing):
                bracket.passing, bracket.passing_tried = value, True
            elif not works and (middle or value == bracket.failing):
                bracket.failing, bracket.failing_tried = value, True
            else:
                moved[index] += 1
                if moved[index] > marches:
                    raise MeasureError(f"search {index} found no boundary within {marches} brackets of "
                                       f"{abs(bracket.width):.4g} beyond its first")
                if works:
                    bracket.passing, bracket.passing_tried = value, True
                    bracket.failing, bracket.failing_tried = value - bracket.width, False
                else:
                    bracket.failing, bracket.failing_tried = value, True
                    bracket.passing, bracket.passing_tried = value + bracket.width, False


def scaled_waveform(points, slew, low_pct=20.0, high_pct=80.0):
    """Time axis of a normalised edge scaled so that low_pct to high_pct takes slew.

    points are (time, share of swing) pairs rising from 0 to 1.
    """
    times = np.array([point[0] for point in points], dtype=float)
    shares = np.array([point[1] for point in points], dtype=float)
    if len(points) < 2 or shares[0] != 0 or shares[-1] != 1:
        raise MeasureError("a driver waveform must run from share 0 to share 1")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(shares) < 0):
        raise MeasureError("a driver waveform must rise with time")
    low = float(np.interp(low_pct / 100, shares, times))
    high = float(np.interp(high_pct / 100, shares, times))
    scale = slew / (high - low)
    middle = float(np.interp(0.5, shares, times))
    return [((t - middle) * scale, s) for t, s in zip(times, shares)]


def periods(time, difference, start, stop):
    """Rising zero crossings of a differential signal in [start, stop]."""
    moments = []
    moment = start
    while True:
        try:
            moment = crossing(time, difference, 0.0, True, moment, stop)
        except MeasureError:
            break
        moments.append(moment)
        moment = moment + 1e-15
    return moments


def divides(time, clock, outputs, start, stop, ratio, tolerance=0.25):
    """Whether every output makes one period per ratio clock periods over [start, stop].

    clock and outputs are differential waveforms. Each whole output period must last
    ratio clock periods within tolerance of one clock period, and a divide-by-2 output must
    also cross once after every clock edge.
    """
    clock_edges = periods(time, clock, start, stop)
    if len(clock_edges) < 2 * ratio + 1:
        raise MeasureError(f"only {len(clock_edges)} clock edges in the window, too few to judge division")
    clock_period = float(np.median(np.diff(clock_edges)))
    for output in outputs:
        edges = periods(time, output, start, stop)
        if len(edges) < 2:
            return False
        for first, second in zip(edges, edges[1:]):
            if abs((second - first) - ratio * clock_period) > tolerance * clock_period:
                return False
        # the output must keep dividing up to both ends of the window
        reach = ratio * (1 + tolerance) * clock_period
        if edges[0] - start > reach or stop - edges[-1] > reach:
            return False
        crossings = sorted(edges + periods(time, -output, start, stop))
        if ratio == 2 and not toggles_each_edge(clock_edges, crossings, clock_period, start, stop):
            return False
    return True


def toggles_each_edge(clock_edges, crossings, clock_period, start, stop):
    """Whether a divide-by-2 output crosses once, either way, after every clock edge in [start, stop].

    Each crossing is expected one fixed delay after its clock edge, the delay taken from the first
    crossing, and is looked for within half a clock period of that time. A missed or an extra clock
    edge then shows as a slot with no crossing or two, even next to either end of the window.
    Expected crossings within a quarter period of either end are not judged, because the crossing
    may fall just outside the window.
    """
    if not crossings:
        return False
    before = [clock for clock in clock_edges if clock <= crossings[0]]
    delay = crossings[0] - before[-1] if before else crossings[0] - clock_edges[0] + clock_period
    moments = np.asarray(crossings)
    for clock in clock_edges:
        expected = clock + delay
        if not start + clock_period / 4 <= expected <= stop - clock_period / 4:
            continue
        low, high = max(start, expected - clock_period / 2), min(stop, expected + clock_period / 2)
        if np.count_nonzero((moments >= low) & (moments < high)) != 1:
            return False
    return True


def least_swing(time, singles, start, stop, period):
    """Least peak-to-peak swing of any single-ended output over any whole period in [start, stop]."""
    if period <= 0:
        raise MeasureError(f"period {period:.4g} s is not positive")
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole output period")
    least = math.inf
    for index in range(count):
        low = start + index * period
        high = low + period
        inside = (time >= low) & (time <= high)
        if not np.any(inside):
            raise MeasureError("an output period holds no samples")
        for value in singles:
            least = min(least, float(np.ptp(value[inside])))
    return least


def band_top(grid, passed, design):
    """Index of the highest passing grid point of the dividing band around design.

    The band is the run of passing points that holds design, or, where design lies in no
    band, the nearest band below it. The point after the top must have been tried and failed.
    """
    if len(grid) != len(passed) or len(grid) < 2:
        raise MeasureError("a frequency grid needs two or more points, each with a verdict")
    if any(second <= first for first, second in zip(grid, grid[1:])):
        raise MeasureError("the frequency grid must rise")
    if not any(passed):
        raise MeasureError("no point of the grid divides")
    bands = []
    index = 0
    while index < len(grid):
        if passed[index]:
            first = index
            while index + 1 < len(grid) and passed[index + 1]:
                index += 1
            bands.append((first, index))
        index += 1
    holding = [band for band in bands if grid[band[0]] <= design
               and (band[1] + 1 == len(grid) or design < grid[band[1] + 1])]
    below = [band for band in bands if grid[band[1]] < design]
    if holding:
        top = holding[0][1]
    elif below:
        top = below[-1][1]
    else:
        raise MeasureError(f"no dividing band lies at or below the design frequency {design:g}")
    if top + 1 == len(grid):
        raise MeasureError(f"the band reaches the top of the grid at {grid[top]:g}; extend the grid")
    return top


def toggle_rate(evaluate_many, grid, design, resolution):
    """Top of the dividing band around design: every grid point, then a bisection at the upper edge.

    evaluate_many takes a list of frequencies and returns, for each, True where the cell
    divides with every output at its least swing. The bisection halves the grid interval
    above the band a fixed count of times, the least that brings it within resolution.
    """
    passed = list(evaluate_many(list(grid)))
    if len(passed) != len(grid):
        raise MeasureError(f"the evaluation returned {len(passed)} verdicts for {len(grid)} grid points")
    top = band_top(grid, passed, design)
    count = max(1, math.ceil(math.log2((grid[top + 1] - grid[top]) / resolution)))
    rate = upper_edge(evaluate_many, grid[top], grid[top + 1], count, resolution)
    return {"rate": rate, "grid": list(grid), "passed": passed, "top_index": top, "steps": count}


def upper_edge(evaluate_many, passing, failing, count, resolution):
    """Bisection between a grid point known to pass and the next one known to fail."""
    for _ in range(count):
        middle = (passing + failing) / 2
        (works,) = evaluate_many([middle])
        if works:
            passing = middle
        else:
            failing = middle
    if abs(failing - passing) > resolution:
        raise MeasureError(f"the upper edge did not converge in {count} steps: interval "
                           f"{abs(failing - passing):.4g} is wider than {resolution:.4g}")
    return passing


def ratio_segments(time, clock, output, edges, settle_periods, count_periods, tolerance=0.25):
    """Whole output periods of each segment between consecutive edges, in input clock periods.

    edges are the run start, each modulus switch and the run end. In every segment the first
    settle_periods whole periods of the differential output are skipped and the next
    count_periods are counted. A period further than tolerance of a clock period from a whole
    count is None.
    """
    if not len(time) == len(clock) == len(output) or len(time) < 2:
        raise MeasureError(f"time, clock and output hold {len(time)}, {len(clock)} and {len(output)} samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis does not rise")
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(output))):
        raise MeasureError("the waveforms hold samples that are not finite")
    slack = 1e-6 * (time[-1] - time[0])
    if len(edges) < 2 or any(second <= first for first, second in zip(edges, edges[1:])):
        raise MeasureError("segment edges must be two or more rising times")
    if edges[0] < time[0] - slack or edges[-1] > time[-1] + slack:
        raise MeasureError(f"segment edges {edges[0]:.4g} to {edges[-1]:.4g} s lie outside the waveform")
    if settle_periods < 0 or count_periods < 1:
        raise MeasureError("a segment needs no negative settling and at least one counted period")
    needed = settle_periods + count_periods
    segments = []
    for start, stop in zip(edges, edges[1:]):
        rises = periods(time, output, start, stop)
        if len(rises) < needed + 1:
            raise MeasureError(f"the segment from {start:.4g} to {stop:.4g} s holds {max(len(rises) - 1, 0)} "
                               f"whole output periods, {needed} needed")
        rises = rises[settle_periods:needed + 1]
        ticks = periods(time, clock, rises[0], rises[-1])
        if len(ticks) < 2:
            raise MeasureError(f"the clock stands still from {rises[0]:.4g} to {rises[-1]:.4g} s")
        clock_period = float(np.median(np.diff(ticks)))
        # the span must hold as many clock edges as the median says, so a clock that stops part way fails
        if abs(len(ticks) - (rises[-1] - rises[0]) / clock_period) > 1:
            raise MeasureError(f"the clock stops between {rises[0]:.4g} and {rises[-1]:.4g} s")
        # length over the clock period, not clock edges counted inside: an output edge that lands
        # on a clock edge would move that edge between two neighbouring periods
        counts = []
        for first, second in zip(rises, rises[1:]):
            share = (second - first) / clock_period
            whole = int(round(share))
            counts.append(whole if abs(share - whole) <= tolerance else None)
        segments.append(counts)
    return segments


def ratio_of(counts):
    """The ratio that every count shows, or None where the counts differ or one is off the clock."""
    if not counts:
        raise MeasureError("no output periods to judge")
    if any(count != counts[0] for count in counts):
        return None
    return counts[0]
