import numpy as np
import pytest

from knurl import sweep
from knurl.measure import MeasureError
from knurl.sweep import SweepError

DESIGN = 2.4
DYNAMIC = 140.0


def record(label="a", f_max_ghz=2.6, least_swing_mv=150.0, core_fj=1000.0, eligible=True, divides_at_two=True):
    return {"point": {"i0_ua": 100.0}, "label": label, "f_max_ghz": f_max_ghz, "least_swing_mv": least_swing_mv,
            "core_fj": core_fj, "eligible": eligible, "divides_at_two": divides_at_two}


# selection

def test_nothing_divides():
    grid = [record(label=name, f_max_ghz=None) for name in "abc"]
    with pytest.raises(SweepError, match="no point of 3 divides"):
        sweep.choose(grid, DESIGN, DYNAMIC)


@pytest.mark.parametrize("f_max, verdict", [(2.399, False), (2.4, True), (2.401, True)])
def test_design_frequency(f_max, verdict):
    assert sweep.qualifies(record(f_max_ghz=f_max), DESIGN, DYNAMIC) is verdict


@pytest.mark.parametrize("swing, verdict", [(139.9, False), (140.0, True)])
def test_dynamic_least_swing(swing, verdict):
    assert sweep.qualifies(record(least_swing_mv=swing), DESIGN, DYNAMIC) is verdict


def test_checks_must_be_met():
    assert sweep.qualifies(record(eligible=False), DESIGN, DYNAMIC) is False


@pytest.mark.parametrize("order", [1, -1])
def test_least_energy(order):
    low = record(label="low", core_fj=1000.0, f_max_ghz=2.5)
    high = record(label="high", core_fj=1500.0, f_max_ghz=3.0)
    assert sweep.choose([low, high][::order], DESIGN, DYNAMIC) is low


@pytest.mark.parametrize("order", [1, -1])
def test_within_band_fastest(order):
    low = record(label="low", core_fj=1000.0, f_max_ghz=2.5)
    fast = record(label="fast", core_fj=1020.0, f_max_ghz=2.7)
    assert sweep.choose([low, fast][::order], DESIGN, DYNAMIC) is fast


@pytest.mark.parametrize("order", [1, -1])
def test_past_band_least_energy(order):
    low = record(label="low", core_fj=1000.0, f_max_ghz=2.5)
    fast = record(label="fast", core_fj=1021.0, f_max_ghz=2.7)
    assert sweep.choose([low, fast][::order], DESIGN, DYNAMIC) is low


def test_band_ignores_failing_points():
    failing = record(label="failing", core_fj=900.0, least_swing_mv=130.0)
    chosen = record(label="chosen", core_fj=1000.0)
    assert sweep.choose([failing, chosen], DESIGN, DYNAMIC) is chosen


@pytest.mark.parametrize("order", [1, -1])
def test_tie_broken_by_label(order):
    first, second = record(label="a"), record(label="b")
    assert sweep.choose([first, second][::order], DESIGN, DYNAMIC) is first


# the nearest point where none qualifies

@pytest.mark.parametrize("order", [1, -1])
def test_nearest_is_cheapest_within_five_percent(order):
    best = record(label="best", f_max_ghz=2.0, core_fj=1500.0)
    near = record(label="near", f_max_ghz=1.9, core_fj=1000.0)
    assert sweep.nearest([best, near][::order]) is near


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_just_past_five_percent(order):
    best = record(label="best", f_max_ghz=2.0, core_fj=1500.0)
    slow = record(label="slow", f_max_ghz=1.8999, core_fj=1000.0)
    assert sweep.nearest([best, slow][::order]) is best


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_prefers_points_that_divide_at_two(order):
    fast = record(label="fast", f_max_ghz=2.1, core_fj=1500.0, divides_at_two=False)
    dividing = record(label="dividing", f_max_ghz=1.7, core_fj=1800.0)
    assert sweep.nearest([fast, dividing][::order]) is dividing


def test_nearest_leaves_out_points_that_miss_their_checks():
    missing = record(label="missing", f_max_ghz=2.0, core_fj=900.0, eligible=False)
    met = record(label="met", f_max_ghz=1.5, core_fj=1000.0)
    assert sweep.nearest([missing, met]) is met


def test_nearest_of_nothing_dividing():
    with pytest.raises(SweepError, match="none of the 2 points"):
        sweep.nearest([record(f_max_ghz=None), record(label="b", eligible=False)])


@pytest.mark.parametrize("order", [1, -1])
def test_rank_orders_the_kinds(order):
    rows = [record(label="qualifies", core_fj=2000.0), record(label="fast", f_max_ghz=2.3, core_fj=900.0),
            record(label="slow", f_max_ghz=1.5, core_fj=800.0), record(label="never", f_max_ghz=None, core_fj=700.0),
            record(label="missed", eligible=False, core_fj=600.0)]
    ranked = sorted(rows[::order], key=lambda row: sweep.rank(row, DESIGN, DYNAMIC))
    assert [row["label"] for row in ranked] == ["qualifies", "fast", "slow", "never", "missed"]


# the search one axis at a time

def fake_evaluate(calls):
    """Energy falls with I0 and is least at the middle width; a point dividing at 2.4 GHz needs I0
    of 150 or more."""
    def evaluate_many(points):
        calls.append([dict(point) for point in points])
        return [record(label=f"i{point['i0']}_w{point['width']}", f_max_ghz=2.6 if point["i0"] >= 150 else 2.0,
                       core_fj=point["i0"] * 10 + abs(point["width"] - 6) * 100) for point in points]
    return evaluate_many


@pytest.mark.parametrize("order", [1, -1])
def test_step_search_moves_one_axis_at_a_time(order):
    calls = []
    axes = {"i0": [100, 150, 200][::order], "width": [4, 6, 8][::order]}
    key = lambda row: sweep.rank(row, DESIGN, DYNAMIC)
    final, best, steps = sweep.step_search({"i0": 200, "width": 4}, axes, fake_evaluate(calls), key, 3)
    assert final == {"i0": 150, "width": 6}
    assert best["label"] == "i150_w6"
    assert [(step["round"], step["axis"], step["from"], step["to"]) for step in steps] == [
        (1, "i0", 200, 150), (1, "width", 4, 6), (2, "i0", 150, 150), (2, "width", 6, 6)]
    assert len(calls) == 1 + 4


def test_step_search_stops_after_its_rounds():
    axes = {"i0": [100, 150, 200], "width": [4, 6, 8]}
    key = lambda row: sweep.rank(row, DESIGN, DYNAMIC)
    _, _, steps = sweep.step_search({"i0": 200, "width": 4}, axes, fake_evaluate([]), key, 1)
    assert {step["round"] for step in steps} == {1}


@pytest.mark.parametrize("start, axes, rounds, message", [
    ({"i0": 200}, {"i0": [100], "width": [4]}, 1, "no value for width"),
    ({"i0": 200, "width": 4}, {"i0": [], "width": [4]}, 1, "axis i0 has no values"),
    ({"i0": 200, "width": 4}, {"i0": [100]}, 0, "at least one round"),
])
def test_step_search_refuses_a_garbled_axis(start, axes, rounds, message):
    with pytest.raises(SweepError, match=message):
        sweep.step_search(start, axes, fake_evaluate([]), lambda row: 0, rounds)


def garbled(name):
    good = record(label="b")
    if name == "no point":
        del good["point"]
    elif name == "no f_max":
        del good["f_max_ghz"]
    elif name == "no label":
        del good["label"]
    elif name == "text energy":
        good["core_fj"] = "1000"
    elif name == "nan swing":
        good["least_swing_mv"] = float("nan")
    elif name == "eligible not bool":
        good["eligible"] = 1
    elif name == "zero energy":
        good["core_fj"] = 0.0
    elif name == "bool f_max":
        good["f_max_ghz"] = True
    return good


@pytest.mark.parametrize("name", ["no point", "no f_max", "no label", "text energy", "nan swing", "eligible not bool",
                                  "zero energy", "bool f_max"])
def test_garbled_record(name):
    with pytest.raises(SweepError, match="point record"):
        sweep.choose([record(), garbled(name)], DESIGN, DYNAMIC)


def test_no_records():
    with pytest.raises(SweepError, match="no point records"):
        sweep.choose([], DESIGN, DYNAMIC)


# energy

def test_energy_from_constant_supply():
    time = np.linspace(0.0, 10e-9, 101)
    current = np.full_like(time, 1e-3)
    assert sweep.energy_from_supply(time, current, 2e-9, 8e-9, 1.08, 2e9) == pytest.approx(540e-15)


def test_energy_from_square_supply():
    # 0 and 2 mA for half of each 0.5 ns cycle, with 10 ps edges
    period, edge = 0.5e-9, 10e-12
    corners = [0.0]
    for start in np.arange(0.0, 10e-9, period):
        corners += [start + edge, start + period / 2, start + period / 2 + edge, start + period]
    levels = [0.0] + [2e-3, 2e-3, 0.0, 0.0] * (len(corners) // 4)
    time = np.linspace(0.0, 10e-9, 10001)
    current = np.interp(time, corners, levels)
    assert sweep.energy_from_supply(time, current, 1e-9, 9e-9, 1.08, 2e9) == pytest.approx(540e-15, rel=1e-6)


def test_energy_from_source_current():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(SweepError, match="not positive"):
        sweep.energy_from_supply(time, np.full_like(time, -1e-3), 2e-9, 8e-9, 1.08, 2e9)


def test_energy_window_outside():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError, match="outside the waveform"):
        sweep.energy_from_supply(time, np.full_like(time, 1e-3), 2e-9, 12e-9, 1.08, 2e9)
