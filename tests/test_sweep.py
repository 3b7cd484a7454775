import numpy as np
import pytest

from knurl import sweep
from knurl.measure import MeasureError
from knurl.sweep import SweepError

DESIGN = 2.4
DYNAMIC = 140.0


def record(i0_ua=100.0, f_max_ghz=2.6, least_swing_mv=150.0, core_current_ua=1000.0, dc_ok=True, **point):
    point = dict({"i0_ua": i0_ua, "swing_mv": 250.0, "input_um": 8.0, "clock_um": 6.0, "buffer_drive": 2}, **point)
    return {"point": point, "f_max_ghz": f_max_ghz, "least_swing_mv": least_swing_mv,
            "core_current_ua": core_current_ua, "dc_ok": dc_ok}


# selection

def test_nothing_divides():
    grid = [record(i0_ua=i0, f_max_ghz=None) for i0 in (100.0, 150.0, 200.0)]
    with pytest.raises(SweepError, match="none of the 3 points divides"):
        sweep.choose(grid, DESIGN, DYNAMIC)


@pytest.mark.parametrize("f_max, verdict", [(2.399, False), (2.4, True), (2.401, True)])
def test_design_frequency(f_max, verdict):
    assert sweep.qualifies(record(f_max_ghz=f_max), DESIGN, DYNAMIC) is verdict


@pytest.mark.parametrize("swing, verdict", [(139.9, False), (140.0, True)])
def test_dynamic_least_swing(swing, verdict):
    assert sweep.qualifies(record(least_swing_mv=swing), DESIGN, DYNAMIC) is verdict


def test_dc_least_swing():
    assert sweep.qualifies(record(dc_ok=False), DESIGN, DYNAMIC) is False


@pytest.mark.parametrize("order", [1, -1])
def test_least_current(order):
    low = record(i0_ua=100.0, core_current_ua=1000.0, f_max_ghz=2.5)
    high = record(i0_ua=150.0, core_current_ua=1500.0, f_max_ghz=3.0)
    assert sweep.choose([low, high][::order], DESIGN, DYNAMIC) is low


@pytest.mark.parametrize("order", [1, -1])
def test_within_band_fastest(order):
    low = record(i0_ua=100.0, core_current_ua=1000.0, f_max_ghz=2.5)
    fast = record(i0_ua=102.0, core_current_ua=1020.0, f_max_ghz=2.7)
    assert sweep.choose([low, fast][::order], DESIGN, DYNAMIC) is fast


@pytest.mark.parametrize("order", [1, -1])
def test_past_band_least_current(order):
    low = record(i0_ua=100.0, core_current_ua=1000.0, f_max_ghz=2.5)
    fast = record(i0_ua=102.0, core_current_ua=1021.0, f_max_ghz=2.7)
    assert sweep.choose([low, fast][::order], DESIGN, DYNAMIC) is low


def test_band_ignores_failing_points():
    failing = record(i0_ua=90.0, core_current_ua=900.0, least_swing_mv=130.0)
    chosen = record(i0_ua=100.0, core_current_ua=1000.0)
    assert sweep.choose([failing, chosen], DESIGN, DYNAMIC) is chosen


@pytest.mark.parametrize("order", [1, -1])
def test_tie_broken_by_point(order):
    narrow = record(input_um=6.0)
    wide = record(input_um=8.0)
    assert sweep.choose([narrow, wide][::order], DESIGN, DYNAMIC) is narrow


def test_nearest_points_listed():
    grid = [record(i0_ua=100.0, f_max_ghz=2.2), record(i0_ua=150.0, f_max_ghz=2.35),
            record(i0_ua=200.0, f_max_ghz=2.8, least_swing_mv=120.0), record(i0_ua=250.0, f_max_ghz=None)]
    with pytest.raises(SweepError) as error:
        sweep.choose(grid, DESIGN, DYNAMIC)
    lines = str(error.value).splitlines()
    assert lines[1].startswith("fastest i0_ua=200 ") and lines[2].startswith("fastest i0_ua=150 ")
    assert lines[3].startswith("fastest i0_ua=100 ")
    assert lines[4].startswith("short of swing only i0_ua=200 ") and len(lines) == 5


def garbled(name):
    good = record()
    if name == "no point":
        del good["point"]
    elif name == "no f_max":
        del good["f_max_ghz"]
    elif name == "no buffer drive":
        del good["point"]["buffer_drive"]
    elif name == "text current":
        good["core_current_ua"] = "1000"
    elif name == "nan swing":
        good["least_swing_mv"] = float("nan")
    elif name == "text width":
        good["point"]["input_um"] = "8 um"
    elif name == "dc not bool":
        good["dc_ok"] = 1
    elif name == "zero current":
        good["core_current_ua"] = 0.0
    elif name == "bool f_max":
        good["f_max_ghz"] = True
    return good


@pytest.mark.parametrize("name", ["no point", "no f_max", "no buffer drive", "text current", "nan swing",
                                  "text width", "dc not bool", "zero current", "bool f_max"])
def test_garbled_record(name):
    with pytest.raises(SweepError, match="point record"):
        sweep.choose([record(i0_ua=150.0), garbled(name)], DESIGN, DYNAMIC)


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
