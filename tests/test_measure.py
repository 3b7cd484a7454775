import math
from pathlib import Path

import numpy as np
import pytest

from knurl import measure
from knurl.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


# crossing

def ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    return time, value


def test_crossing_rising():
    time, value = ramp()
    assert measure.crossing(time, value, 0.25, True) == pytest.approx(1.25, abs=1e-12)


def test_crossing_falling():
    time, value = ramp()
    assert measure.crossing(time, value, 0.25, False) == pytest.approx(3.75, abs=1e-12)


@pytest.mark.parametrize("level", [0.1, 0.3, 0.5, 0.7, 0.9])
def test_crossing_interpolation_exact(level):
    time = np.array([0.0, 2e-10, 5e-10])
    value = np.array([0.9, 0.9, 1.2])
    expected = 2e-10 + level * 3e-10
    assert measure.crossing(time, value, 0.9 + level * 0.3, True) == pytest.approx(expected, rel=1e-12)


def test_crossing_at_sample():
    time, value = ramp()
    assert measure.crossing(time, value, 1.0, True) == 2.0
    assert measure.crossing(time, value, 0.0, False) == 4.0


def test_crossing_window_skips_earlier_edge():
    time = np.arange(0.0, 9.0)
    value = np.array([0, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    assert measure.crossing(time, value, 0.5, True) == pytest.approx(0.5)
    assert measure.crossing(time, value, 0.5, True, start=1.0) == pytest.approx(4.5)
    assert measure.crossing(time, value, 0.5, False, start=3.0) == pytest.approx(6.5)


def test_crossing_window_cuts_segment():
    time, value = ramp()
    assert measure.crossing(time, value, 0.5, True, start=1.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, value, 0.5, True, start=1.6)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, value, 0.5, True, stop=1.4)


@pytest.mark.parametrize("level, rising", [(1.5, True), (-0.5, False), (0.5, False)])
def test_no_crossing(level, rising):
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.5, 1.0])
    with pytest.raises(MeasureError, match="no (rising|falling) crossing"):
        measure.crossing(time, value, level, rising)


def test_crossing_empty_window():
    time, value = ramp()
    with pytest.raises(MeasureError, match="empty window"):
        measure.crossing(time, value, 0.5, True, start=3.0, stop=2.0)


# edge

# the input ramps through 1.05 V at 120 ps and 520 ps; the output is an exponential
# that starts 10 ps later, 0.9 V to 1.2 V with tau 40 ps, then back with tau 30 ps
RISE_TAU = 40 * PS
FALL_TAU = 30 * PS


@pytest.fixture(scope="module")
def waveform():
    time, source, output = np.loadtxt(CASES / "edge_waveform.txt", unpack=True)
    return time, source, output


def after_start(tau, share, settled=1.0):
    return -tau * math.log(1 - share * settled)


def test_edge_rising_output(waveform):
    time, source, output = waveform
    result = measure.edge(time, source, output, 1.05, True, 50 * PS, 450 * PS)

    # the window ends 8 tau into the edge, so the swing falls short of 300 mV by e^-8
    settled = 1 - math.exp(-8)
    assert result["rising"] is True
    assert result["swing"] == pytest.approx(0.3 * settled, abs=1e-5)
    assert result["delay"] == pytest.approx(10 * PS + after_start(RISE_TAU, 0.5, settled), abs=0.05 * PS)
    assert result["slew"] == pytest.approx(
        after_start(RISE_TAU, 0.8, settled) - after_start(RISE_TAU, 0.2, settled), abs=0.05 * PS)


def test_edge_falling_output(waveform):
    time, source, output = waveform
    result = measure.edge(time, source, output, 1.05, False, 450 * PS, 1000 * PS)
    assert result["rising"] is False
    assert result["swing"] == pytest.approx(0.3, abs=2e-4)
    assert result["delay"] == pytest.approx(10 * PS + after_start(FALL_TAU, 0.5), abs=0.05 * PS)
    assert result["slew"] == pytest.approx(after_start(FALL_TAU, 0.8) - after_start(FALL_TAU, 0.2), abs=0.05 * PS)


def test_edge_other_thresholds(waveform):
    time, source, output = waveform
    result = measure.edge(time, source, output, 1.05, False, 450 * PS, 1000 * PS, low_pct=10.0, high_pct=90.0)
    assert result["slew"] == pytest.approx(FALL_TAU * math.log(9), abs=0.05 * PS)


@pytest.mark.parametrize("move", [0.0, 0.5e-3, -0.5e-3])
def test_edge_output_still(waveform, move):
    time, source, _ = waveform
    output = 1.2 + move * (time > 300 * PS)
    with pytest.raises(MeasureError, match="moves only"):
        measure.edge(time, source, output, 1.05, True, 50 * PS, 450 * PS)


def test_edge_input_still(waveform):
    time, source, output = waveform
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.edge(time, source, output, 1.05, True, 700 * PS, 1000 * PS)


# integral, value_at and excursion

def test_integral_analytic():
    time = np.linspace(0.0, 1.0, 10001)
    value = np.sin(math.pi * time)
    assert measure.integral(time, value, 0.0, 1.0) == pytest.approx(2 / math.pi, rel=1e-6)


def test_integral_whole_waveform():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([1.0, 3.0, 3.0])
    assert measure.integral(time, value, None, None) == pytest.approx(8.0)


def test_integral_ends_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 4.0])
    # exact for a straight line, so the window ends fall between samples
    assert measure.integral(time, value, 0.25, 1.75) == pytest.approx(1.75 ** 2 - 0.25 ** 2, rel=1e-12)
    assert measure.integral(time, value, 0.5, 0.75) == pytest.approx(0.75 ** 2 - 0.5 ** 2, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-0.5, 1.0), (0.5, 2.5), (-1.0, 3.0)])
def test_integral_outside_waveform(start, stop):
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 4.0])
    with pytest.raises(MeasureError, match="outside the waveform"):
        measure.integral(time, value, start, stop)


def test_integral_empty_window():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="empty window"):
        measure.integral(time, time, 1.0, 1.0)


def test_value_at():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.9, 1.2, 1.0])
    assert measure.value_at(time, value, 0.5e-9) == pytest.approx(1.05)
    assert measure.value_at(time, value, 1.5e-9) == pytest.approx(1.1)
    assert measure.value_at(time, value, 2e-9 * (1 + 1e-12)) == pytest.approx(1.0)


@pytest.mark.parametrize("moment", [-1e-10, 2.1e-9])
def test_value_at_outside(moment):
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="outside the waveform"):
        measure.value_at(time, time, moment)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share", [0.49, 0.51])
def test_excursion(sign, share):
    time = np.linspace(0.0, 1e-9, 101)
    output = 1.2 + sign * share * 0.3 * np.sin(math.pi * time / 1e-9) ** 2
    result = measure.excursion(time, output, 0.0, 1e-9, 0.3)
    assert result == pytest.approx(share, abs=1e-9)
    assert (result > 0.5) is (share > 0.5)


def test_excursion_from_value_at_start():
    time = np.linspace(0.0, 4.0, 5)
    output = np.array([0.0, 0.9, 1.0, 1.1, 0.9])
    assert measure.excursion(time, output, 2.0, 4.0, 1.0) == pytest.approx(0.1)


def test_excursion_swing_not_positive():
    time = np.linspace(0.0, 1.0, 5)
    with pytest.raises(MeasureError, match="not positive"):
        measure.excursion(time, time, 0.0, 1.0, 0.0)


# bisection

def above(boundary):
    return lambda values: [value >= boundary for value in values]


def test_bisect_many_converges():
    (result,) = measure.bisect_many(above(3.3), [0.0], [10.0], 20, 1e-4)
    assert 3.3 <= result <= 3.3 + 1e-4


def test_bisect_descending_bracket():
    result = measure.bisect(lambda value: value <= 2.37, 5.0, 1.0, 20, 1e-5)
    assert 2.37 - 1e-5 <= result <= 2.37


@pytest.mark.parametrize("failing, passing, message", [(4.0, 10.0, "already passes"), (0.0, 3.0, "still fails")])
def test_bisect_not_bracketing(failing, passing, message):
    with pytest.raises(MeasureError, match=message):
        measure.bisect(lambda value: value >= 3.3, failing, passing, 20, 1e-4)


def test_bisect_many_second_search_not_bracketing():
    with pytest.raises(MeasureError, match="search 1 does not bracket"):
        measure.bisect_many(above(3.3), [0.0, 4.0], [10.0, 10.0], 20, 1e-4)


def test_bisect_did_not_converge():
    with pytest.raises(MeasureError, match="did not converge"):
        measure.bisect(lambda value: value >= 3.3, 0.0, 10.0, 3, 1e-4)


def test_bisect_count_below_one():
    with pytest.raises(MeasureError, match="at least one step"):
        measure.bisect(lambda value: value >= 3.3, 0.0, 10.0, 0, 1e-4)


def test_bisect_many_unequal_ends():
    with pytest.raises(MeasureError, match="one failing and one passing end"):
        measure.bisect_many(above(3.3), [0.0, 1.0], [10.0], 20, 1e-4)


def test_bisect_many_wrong_verdicts_at_ends():
    with pytest.raises(MeasureError, match="returned 1 verdicts for 2"):
        measure.bisect_many(lambda values: [True], [0.0], [10.0], 20, 1e-4)


def test_bisect_many_wrong_verdicts_in_steps():
    calls = []

    def evaluate(values):
        calls.append(values)
        verdicts = [value >= 3.3 for value in values]
        return verdicts if len(calls) == 1 else verdicts + [True]

    with pytest.raises(MeasureError, match="returned 2 verdicts for 1"):
        measure.bisect_many(evaluate, [0.0], [10.0], 20, 1e-4)


@pytest.mark.parametrize("boundaries", [(3.3, 7.1), (7.1, 3.3)])
def test_bisect_many_side_by_side(boundaries):
    def evaluate(values):
        if len(values) == 2 * len(boundaries):
            pairs = zip(values, boundaries + boundaries)
        else:
            pairs = zip(values, boundaries)
        return [value >= boundary for value, boundary in pairs]

    result = measure.bisect_many(evaluate, [0.0, 0.0], [10.0, 10.0], 20, 1e-4)
    for found, boundary in zip(result, boundaries):
        assert boundary <= found <= boundary + 1e-4


def test_bisect_unchecked_ends_converges_with_fewer_calls():
    calls = []

    def evaluate(values):
        calls.append(list(values))
        return [value >= 3.3 for value in values]

    (result,) = measure.bisect_many(evaluate, [0.0], [10.0], 17, 1e-4, check_ends=False)
    assert 3.3 <= result <= 3.3 + 1e-4
    assert len(calls) == 17


@pytest.mark.parametrize("boundary, message", [(-1.0, "every middle passed"), (11.0, "every middle failed")])
def test_bisect_unchecked_ends_outside_the_bracket(boundary, message):
    with pytest.raises(MeasureError, match=message):
        measure.bisect_many(above(boundary), [0.0], [10.0], 20, 1e-4, check_ends=False)


def test_bisect_unchecked_ends_just_inside_the_bracket():
    # the first middle fails and every later one passes
    (result,) = measure.bisect_many(above(5.0 + 1e-9), [0.0], [10.0], 20, 1e-4, check_ends=False)
    assert 5.0 <= result <= 5.0 + 1e-4


# search from brackets that may miss

def recorded(boundaries):
    """An evaluation of searches side by side against their own boundaries, keeping every round's arguments."""
    rounds = []

    def evaluate(values):
        rounds.append(list(values))
        return [None if value is None else value >= boundary for value, boundary in zip(values, boundaries)]

    return evaluate, rounds


def check_ends(found, boundaries, resolution):
    for (failing, passing), boundary in zip(found, boundaries):
        assert failing < boundary <= passing and passing - failing <= resolution


@pytest.mark.parametrize("boundary", [3.3, -9.99, 9.99])
def test_march_search_inside_its_bracket(boundary):
    evaluate, rounds = recorded([boundary])
    found = measure.march_search(evaluate, [measure.Bracket(-10.0, 10.0)], 0.1, 4)
    check_ends(found, [boundary], 0.1)
    # 8 halvings, and one try of an end only where the boundary lies in the last interval at it
    assert len(rounds) == (9 if abs(boundary) > 9.9 else 8)


@pytest.mark.parametrize("boundary, moves", [(10.01, 1), (-10.01, 1), (29.9, 1), (30.1, 2), (-50.1, 3)])
def test_march_search_moves_a_bracket_that_misses(boundary, moves):
    evaluate, rounds = recorded([boundary])
    found = measure.march_search(evaluate, [measure.Bracket(-10.0, 10.0)], 0.1, moves)
    check_ends(found, [boundary], 0.1)
    # each move costs the end's try and the halvings of a bracket of the first width
    assert len(rounds) == 8 + moves * 9


@pytest.mark.parametrize("boundary", [50.1, -50.1])
def test_march_search_fails_past_its_moves(boundary):
    evaluate, _ = recorded([boundary])
    with pytest.raises(MeasureError, match="search 0 found no boundary within 1 brackets"):
        measure.march_search(evaluate, [measure.Bracket(-10.0, 10.0)], 0.1, 1)


def test_march_search_keeps_a_tried_end():
    evaluate, rounds = recorded([0.45])
    found = measure.march_search(evaluate, [measure.Bracket(0.4, 1.2, failing_tried=True)], 0.1, 4)
    check_ends(found, [0.45], 0.1)
    assert all(0.4 < value < 1.2 for (value,) in rounds)


@pytest.mark.parametrize("boundaries", [(3.3, 14.2), (14.2, 3.3)])
def test_march_search_side_by_side(boundaries):
    evaluate, rounds = recorded(boundaries)
    found = measure.march_search(evaluate, [measure.Bracket(-10.0, 10.0), measure.Bracket(-10.0, 10.0)], 0.1, 4)
    check_ends(found, boundaries, 0.1)
    # the search that moved runs on alone once the other has converged
    assert any(None in values for values in rounds)


def test_march_search_descending_bracket():
    found = measure.march_search(lambda values: [value <= 2.37 for value in values],
                                 [measure.Bracket(5.0, 1.0)], 0.01, 4)
    ((failing, passing),) = found
    assert passing <= 2.37 < failing and failing - passing <= 0.01


@pytest.mark.parametrize("verdicts, message", [
    (lambda values: [True] * (len(values) + 1), "returned 2 verdicts for 1"),
    (lambda values: [None], "got the verdict None"),
    (lambda values: ["yes"], "got the verdict 'yes'"),
])
def test_march_search_refuses_garbled_verdicts(verdicts, message):
    with pytest.raises(MeasureError, match=message):
        measure.march_search(verdicts, [measure.Bracket(0.0, 1.0)], 0.1, 4)


@pytest.mark.parametrize("failing, passing", [(1.0, 1.0), (0.0, math.nan), (-math.inf, 1.0)])
def test_march_search_refuses_a_bracket_without_width(failing, passing):
    with pytest.raises(MeasureError, match="has no width"):
        measure.Bracket(failing, passing)


def test_march_search_without_a_bracket_fails():
    with pytest.raises(MeasureError, match="at least one bracket"):
        measure.march_search(lambda values: values, [], 0.1, 4)


# driver waveform

POINTS = [(0.0, 0.0), (1.0, 0.1), (2.0, 0.5), (3.0, 0.9), (4.0, 1.0)]


@pytest.mark.parametrize("slew", [20 * PS, 75 * PS])
def test_scaled_waveform(slew):
    scaled = measure.scaled_waveform(POINTS, slew)
    times = [time for time, _ in scaled]
    shares = [share for _, share in scaled]
    assert shares == [share for _, share in POINTS]
    assert np.interp(0.8, shares, times) - np.interp(0.2, shares, times) == pytest.approx(slew, rel=1e-12)
    assert np.interp(0.5, shares, times) == pytest.approx(0.0, abs=1e-24)


def test_scaled_waveform_other_thresholds():
    scaled = measure.scaled_waveform(POINTS, 50 * PS, low_pct=10.0, high_pct=90.0)
    times = [time for time, _ in scaled]
    shares = [share for _, share in scaled]
    assert np.interp(0.9, shares, times) - np.interp(0.1, shares, times) == pytest.approx(50 * PS, rel=1e-12)


@pytest.mark.parametrize("points", [
    [(0.0, 0.0), (2.0, 0.5), (1.0, 0.9), (4.0, 1.0)],
    [(0.0, 0.0), (1.0, 0.5), (1.0, 0.9), (4.0, 1.0)],
    [(0.0, 0.0), (1.0, 0.6), (2.0, 0.4), (4.0, 1.0)],
])
def test_scaled_waveform_not_monotonic(points):
    with pytest.raises(MeasureError, match="rise with time"):
        measure.scaled_waveform(points, 50 * PS)


@pytest.mark.parametrize("points", [
    [(0.0, 0.1), (1.0, 0.5), (2.0, 1.0)],
    [(0.0, 0.0), (1.0, 0.5), (2.0, 0.9)],
    [(0.0, 0.0)],
    [],
])
def test_scaled_waveform_not_zero_to_one(points):
    with pytest.raises(MeasureError, match="from share 0 to share 1"):
        measure.scaled_waveform(points, 50 * PS)


# division

CLOCK = 1e-9
TIME = np.linspace(0.0, 14 * CLOCK, 14001)


def square(period, phase=0.0):
    return np.clip(5 * np.sin(2 * math.pi * TIME / period + phase), -1.0, 1.0) * 0.3


def test_periods():
    moments = measure.periods(TIME, square(CLOCK), 0.5 * CLOCK, 11.5 * CLOCK)
    assert moments == pytest.approx([n * CLOCK for n in range(1, 12)], abs=1e-15)


def test_divides_by_two():
    outputs = [square(2 * CLOCK, 0.3), -square(2 * CLOCK, 0.3)]
    assert measure.divides(TIME, square(CLOCK), outputs, 0.5 * CLOCK, 11.5 * CLOCK, 2) is True


def test_divides_by_three():
    output = square(3 * CLOCK)
    assert measure.divides(TIME, square(CLOCK), [output], 0.5 * CLOCK, 11.5 * CLOCK, 2) is False
    assert measure.divides(TIME, square(CLOCK), [output], 0.5 * CLOCK, 9.5 * CLOCK, 3) is True


def test_divides_window_not_whole_periods():
    # rising output edges at 2.3, 4.3 ... 10.3 ns and clock edges at 1 to 12 ns
    output = np.clip(5 * np.sin(2 * math.pi * (TIME - 0.3 * CLOCK) / (2 * CLOCK)), -1.0, 1.0) * 0.3
    assert measure.divides(TIME, square(CLOCK), [output], 0.5 * CLOCK, 12.5 * CLOCK, 2) is True
    assert measure.divides(TIME, square(CLOCK), [output], 0.5 * CLOCK, 12.2 * CLOCK, 2) is True


@pytest.mark.parametrize("level", [0.3, -0.3])
def test_divides_stuck_output(level):
    good = square(2 * CLOCK)
    stuck = np.full_like(TIME, level)
    assert measure.divides(TIME, square(CLOCK), [good, stuck], 0.5 * CLOCK, 11.5 * CLOCK, 2) is False


def test_divides_stops_halfway():
    output = np.where(TIME < 6 * CLOCK, square(2 * CLOCK), 0.3)
    assert measure.divides(TIME, square(CLOCK), [output], 0.5 * CLOCK, 11.5 * CLOCK, 2) is False


def test_divides_follows_clock():
    assert measure.divides(TIME, square(CLOCK), [square(CLOCK)], 0.5 * CLOCK, 11.5 * CLOCK, 2) is False


def toggled(dropped=(), delay=0.3 * CLOCK):
    """Divide-by-2 output that flips delay after each clock rising edge at n ns, except those dropped."""
    state = np.ones_like(TIME)
    level = 1.0
    for edge in range(1, 14):
        if edge in dropped:
            continue
        level = -level
        state = np.where(TIME >= edge * CLOCK + delay, level, state)
    return 0.3 * state


def test_divides_every_toggle():
    assert measure.divides(TIME, square(CLOCK), [toggled()], 0.5 * CLOCK, 11.5 * CLOCK, 2) is True


@pytest.mark.parametrize("dropped", [2, 3, 6, 10])
def test_divides_missed_clock_edge(dropped):
    output = toggled({dropped})
    assert measure.divides(TIME, square(CLOCK), [output], 0.5 * CLOCK, 11.5 * CLOCK, 2) is False


def test_divides_missed_edge_at_the_window_start():
    # the long output period starts before the window, so every whole period inside it is right
    output = toggled({5})
    assert measure.divides(TIME, square(CLOCK), [output], 5.0 * CLOCK, 13.0 * CLOCK, 2) is False


@pytest.mark.parametrize("stop", [11.2, 11.3, 11.5])
def test_divides_crossing_at_the_window_end(stop):
    # the crossing after the clock edge at 11 ns falls at 11.3 ns, at or just past the end
    output = toggled(delay=0.3 * CLOCK)
    assert measure.divides(TIME, square(CLOCK), [output], 0.5 * CLOCK, stop * CLOCK, 2) is True


@pytest.mark.parametrize("start", [1.3, 1.31])
def test_divides_crossing_at_the_window_start(start):
    output = toggled(delay=0.3 * CLOCK)
    assert measure.divides(TIME, square(CLOCK), [output], start * CLOCK, 11.5 * CLOCK, 2) is True


def test_divides_missed_edge_before_the_window():
    output = toggled({1})
    assert measure.divides(TIME, square(CLOCK), [output], 2.5 * CLOCK, 13.5 * CLOCK, 2) is True


def test_divides_output_edges_near_the_clock_edges():
    output = toggled(delay=0.02 * CLOCK)
    assert measure.divides(TIME, square(CLOCK), [output], 0.5 * CLOCK, 11.5 * CLOCK, 2) is True
    output = toggled(delay=0.98 * CLOCK)
    assert measure.divides(TIME, square(CLOCK), [output], 0.5 * CLOCK, 11.5 * CLOCK, 2) is True


def test_divides_too_few_clock_edges():
    with pytest.raises(MeasureError, match="too few"):
        measure.divides(TIME, square(CLOCK), [square(2 * CLOCK)], 0.5 * CLOCK, 4.5 * CLOCK, 2)


def period_swings(amplitudes, period=CLOCK):
    time = np.linspace(0.0, len(amplitudes) * period, 100 * len(amplitudes) + 1)
    index = np.minimum((time / period).astype(int), len(amplitudes) - 1)
    value = 1.05 + np.array(amplitudes)[index] * np.sin(2 * math.pi * time / period)
    return time, value


def test_least_swing_over_periods():
    time, value = period_swings([0.15, 0.15, 0.13, 0.15])
    assert measure.least_swing(time, [value], 0.0, 4 * CLOCK, CLOCK) == pytest.approx(0.26)


@pytest.mark.parametrize("order", [1, -1])
def test_least_swing_two_outputs(order):
    time, first = period_swings([0.15, 0.14, 0.15, 0.15])
    _, second = period_swings([0.15, 0.15, 0.15, 0.12])
    singles = [first, second][::order]
    assert measure.least_swing(time, singles, 0.0, 4 * CLOCK, CLOCK) == pytest.approx(0.24)


def test_least_swing_whole_periods_only():
    time, value = period_swings([0.15, 0.15, 0.10, 0.15])
    assert measure.least_swing(time, [value], 0.0, 2.9 * CLOCK, CLOCK) == pytest.approx(0.3)
    assert measure.least_swing(time, [value], 0.0, 3.0 * CLOCK, CLOCK) == pytest.approx(0.2)


def test_least_swing_no_whole_period():
    time, value = period_swings([0.15, 0.15])
    with pytest.raises(MeasureError, match="no whole output period"):
        measure.least_swing(time, [value], 0.2 * CLOCK, 1.1 * CLOCK, CLOCK)


def test_least_swing_period_not_positive():
    time, value = period_swings([0.15, 0.15])
    with pytest.raises(MeasureError, match="not positive"):
        measure.least_swing(time, [value], 0.0, 2 * CLOCK, 0.0)


# toggle rate

GRID = [1e9, 1.5e9, 2e9, 2.5e9, 3e9, 3.5e9, 4e9, 4.5e9]


def verdicts(text):
    return [mark == "x" for mark in text]


def test_band_top_nothing_passes():
    with pytest.raises(MeasureError, match="no point of the grid divides"):
        measure.band_top(GRID, verdicts("........"), 2e9)


@pytest.mark.parametrize("design", [1.5e9, 2e9, 2.2e9, 3e9, 3.4e9])
def test_band_top_holding_design(design):
    assert measure.band_top(GRID, verdicts(".xxxx..."), design) == 4


def test_band_top_design_above_bands():
    assert measure.band_top(GRID, verdicts(".xx....."), 4e9) == 2
    assert measure.band_top(GRID, verdicts("xx..x..."), 4e9) == 4


def test_band_top_design_below_bands():
    with pytest.raises(MeasureError, match="at or below the design frequency"):
        measure.band_top(GRID, verdicts("....xx.."), 2e9)


def test_band_top_reaches_grid_top():
    with pytest.raises(MeasureError, match="extend the grid"):
        measure.band_top(GRID, verdicts("..xxxxxx"), 2e9)


def test_band_top_spurious_band():
    assert measure.band_top(GRID, verdicts(".xxx..x."), 2e9) == 3
    assert measure.band_top(GRID, verdicts(".x..xxx."), 3e9) == 6


@pytest.mark.parametrize("grid, passed", [([1e9], [True]), (GRID, verdicts("xxx")), ([1e9, 3e9, 2e9], [True, False, False])])
def test_band_top_bad_grid(grid, passed):
    with pytest.raises(MeasureError, match="grid"):
        measure.band_top(grid, passed, 1e9)


def below(limit):
    return lambda frequencies: [frequency <= limit for frequency in frequencies]


def test_toggle_rate():
    result = measure.toggle_rate(below(2.37e9), GRID, 2e9, 1e6)
    assert 2.37e9 - 1e6 <= result["rate"] <= 2.37e9
    assert result["steps"] == math.ceil(math.log2((GRID[3] - GRID[2]) / 1e6))
    assert result["top_index"] == 2
    assert result["passed"] == verdicts("xxx.....")
    assert result["grid"] == GRID


def test_toggle_rate_steps_follow_the_interval():
    calls = []

    def counted(frequencies):
        calls.append(list(frequencies))
        return below(2.37e9)(frequencies)

    result = measure.toggle_rate(counted, GRID, 2e9, (GRID[3] - GRID[2]) / 2 ** 5)
    assert result["steps"] == 5 and len(calls) == 1 + 5


def test_edge_not_converged():
    with pytest.raises(MeasureError, match="did not converge"):
        measure.upper_edge(below(2.37e9), 2e9, 3e9, 4, 1e6)


def test_toggle_rate_wrong_verdicts():
    with pytest.raises(MeasureError, match="verdicts for 8 grid points"):
        measure.toggle_rate(lambda frequencies: [True], GRID, 2e9, 1e6)


def test_toggle_rate_nothing_passes():
    with pytest.raises(MeasureError, match="no point of the grid divides"):
        measure.toggle_rate(below(0.5e9), GRID, 2e9, 1e6)


# a first-order roll-off from 300 mV, through 250 mV at 0.6633 of the corner
CORNER = 4e9
LEAST_SWING = 0.25


def swing(frequency):
    return 0.3 / math.sqrt(1 + (frequency / CORNER) ** 2)


def swing_verdicts(frequencies):
    verdicts = []
    for frequency in frequencies:
        period = 2 / frequency
        time = np.linspace(0.0, 4 * period, 401)
        outputs = [sign * swing(frequency) / 2 * np.sin(2 * math.pi * time / period) for sign in (1, -1)]
        verdicts.append(measure.least_swing(time, outputs, 0.0, 4 * period, period) >= LEAST_SWING)
    return verdicts


def test_toggle_rate_least_swing():
    edge = CORNER * math.sqrt((0.3 / LEAST_SWING) ** 2 - 1)
    result = measure.toggle_rate(swing_verdicts, GRID, 2e9, 1e6)
    assert edge - 1e6 <= result["rate"] <= edge
    assert swing(result["rate"]) >= LEAST_SWING
    assert result["top_index"] == 3


# ratio count

EDGE = 0.1 * CLOCK


def square_steps(time, flips):
    """A 0.6 V pp differential square wave that starts low and flips at each time in flips."""
    corners, levels, level = [time[0]], [-0.3], -0.3
    for moment in flips:
        corners += [moment - EDGE / 2, moment + EDGE / 2]
        levels += [level, -level]
        level = -level
    return np.interp(time, corners + [time[-1]], levels + [level])


def prescaler(counts, delay=0.3 * CLOCK, jitter=0.0):
    """Clock rising at (n + 0.5) clock periods and an output whose periods last counts clock periods."""
    cycles = math.ceil(sum(counts)) + 3
    time = np.linspace(0.0, cycles * CLOCK, 50 * cycles + 1)
    clock = square_steps(time, [n * CLOCK / 2 for n in range(1, 2 * cycles)])
    rises = delay + CLOCK * np.concatenate(([0.0], np.cumsum(counts)))
    rises = rises + jitter * CLOCK * (-1.0) ** np.arange(len(rises))
    output = square_steps(time, [moment for rise in rises for moment in (rise, rise + 2 * CLOCK)])
    return time, clock, output, rises


# the modulus switches act one period late, so the first period of segments two and three is the old ratio
SWITCHED = [4] * 7 + [5] * 6 + [4] * 5


def switched(counts=SWITCHED):
    time, clock, output, rises = prescaler(counts)
    return time, clock, output, [time[0], rises[5] + CLOCK, rises[11] + CLOCK, time[-1]]


def test_ratio_segments_four_five_four():
    time, clock, output, edges = switched()
    segments = measure.ratio_segments(time, clock, output, edges, 1, 4)
    assert segments == [[4] * 4, [5] * 4, [4] * 4]
    assert [measure.ratio_of(counts) for counts in segments] == [4, 5, 4]


def test_ratio_segments_settling_skipped():
    time, clock, output, edges = switched()
    segments = measure.ratio_segments(time, clock, output, edges, 0, 4)
    assert segments == [[4] * 4, [4, 5, 5, 5], [5, 4, 4, 4]]
    assert [measure.ratio_of(counts) for counts in segments] == [4, None, None]


def test_ratio_segments_one_five_among_fours():
    time, clock, output, rises = prescaler([4, 4, 4, 5, 4, 4])
    (counts,) = measure.ratio_segments(time, clock, output, [time[0], time[-1]], 1, 5)
    assert counts == [4, 4, 5, 4, 4]
    assert measure.ratio_of(counts) is None


def test_ratio_segments_output_edge_on_clock_edge():
    time, clock, output, rises = prescaler([4] * 8, delay=0.5 * CLOCK, jitter=0.03)
    assert measure.ratio_segments(time, clock, output, [time[0], time[-1]], 1, 6) == [[4] * 6]


def test_ratio_segments_period_off_the_clock():
    time, clock, output, rises = prescaler([4, 4, 4.5, 4, 4])
    (counts,) = measure.ratio_segments(time, clock, output, [time[0], time[-1]], 0, 5)
    assert counts == [4, 4, None, 4, 4]
    assert measure.ratio_of(counts) is None


def test_ratio_segments_short_segment():
    time, clock, output, edges = switched()
    measure.ratio_segments(time, clock, output, edges, 1, 4)
    with pytest.raises(MeasureError, match="holds 5 whole output periods, 6 needed"):
        measure.ratio_segments(time, clock, output, edges, 1, 5)


def test_ratio_segments_output_stops():
    time, clock, output, edges = switched()
    output = np.where(time < edges[1] + 15 * CLOCK, output, -0.3)
    with pytest.raises(MeasureError, match="holds 2 whole output periods"):
        measure.ratio_segments(time, clock, output, edges, 1, 4)


def test_ratio_segments_clock_stops():
    time, clock, output, edges = switched()
    clock = np.where(time < edges[1] + 8 * CLOCK, clock, 0.3)
    with pytest.raises(MeasureError, match="clock stops"):
        measure.ratio_segments(time, clock, output, edges, 1, 4)


def garbled(name):
    time, clock, output, edges = switched()
    if name == "short clock":
        clock = clock[:-1]
    elif name == "time not rising":
        time = time.copy()
        time[[100, 101]] = time[[101, 100]]
    elif name == "not finite":
        output = output.copy()
        output[200] = np.nan
    elif name == "edges not rising":
        edges = [edges[0], edges[2], edges[1], edges[3]]
    elif name == "edges outside":
        edges = edges[:-1] + [time[-1] + CLOCK]
    elif name == "one edge":
        edges = edges[:1]
    return time, clock, output, edges


@pytest.mark.parametrize("name, message", [
    ("short clock", "samples"), ("time not rising", "does not rise"), ("not finite", "not finite"),
    ("edges not rising", "rising times"), ("edges outside", "outside the waveform"), ("one edge", "rising times")])
def test_ratio_segments_garbled(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.ratio_segments(*garbled(name), 1, 4)


@pytest.mark.parametrize("settle, count", [(-1, 4), (1, 0)])
def test_ratio_segments_bad_counts(settle, count):
    time, clock, output, edges = switched()
    with pytest.raises(MeasureError, match="counted period"):
        measure.ratio_segments(time, clock, output, edges, settle, count)


@pytest.mark.parametrize("counts, ratio", [([4, 4, 4], 4), ([5], 5), ([4, 4, 5, 4], None), ([5, 4, 4], None),
                                           ([None, None], None), ([4, None], None)])
def test_ratio_of(counts, ratio):
    assert measure.ratio_of(counts) == ratio


def test_ratio_of_nothing():
    with pytest.raises(MeasureError, match="no output periods"):
        measure.ratio_of([])
