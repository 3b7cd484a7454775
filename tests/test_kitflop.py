import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from knurl import kitflop, measure, ngspice
from knurl import spec as cml_spec
from knurl.benchdeck import DeckError
from knurl.kitflop import KitFlopError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUILD = ROOT / "build"
NETLIST = CASES / "kitflop_netlist.spice"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
VDD = 1.2
FREQUENCY = 2e9
PERIOD = 1 / FREQUENCY
DELAY = 100e-12
EDGE = 30e-12


def plan():
    return cml_spec.load().toggle


# deck

@pytest.mark.parametrize("corner_name", [TYPICAL, SLOW])
def test_deck_shape(corner_name):
    corner = cml_spec.load().corner(corner_name)
    deck, stop = kitflop.divider_deck(corner, FREQUENCY, NETLIST, plan())
    lines = deck.splitlines()
    assert lines[0].startswith(f"* {kitflop.CELL} divide-by-2 at {corner_name}")
    assert lines[1:5] == ngspice.header(corner)
    assert f".include {NETLIST.resolve()}" in lines
    assert f"vflop flop 0 {corner.vdd:g}" in lines
    assert f"xflop q q_n ck q_n flop flop vss {kitflop.CELL}" in lines
    assert f".ic v(q)=0 v(q_n)={corner.vdd:.4g} v(xflop.inner)={corner.vdd:.4g} v(xflop.store)=0" in lines
    assert stop == pytest.approx((plan()["settle_cycles"] + plan()["measure_cycles"]) * PERIOD)
    assert "wrdata wave.txt v(ck) v(q) v(q_n) i(vflop)" in lines


def test_clock_rail_to_rail_with_stated_slew():
    corner = cml_spec.load().corner(TYPICAL)
    deck, _ = kitflop.divider_deck(corner, FREQUENCY, NETLIST, plan())
    (line,) = [line for line in deck.splitlines() if line.startswith("vclock ")]
    low, high, delay, rise, fall, width, period = (float(word) for word in
                                                   re.search(r"pulse\((.*)\)", line).group(1).split())
    assert (low, high) == (0, corner.vdd)
    assert rise == fall
    assert 0.6 * rise == pytest.approx(plan()["clock_edge_ps"] * 1e-12, rel=1e-4)
    assert period == pytest.approx(PERIOD)
    assert width + rise == pytest.approx(PERIOD / 2)


def test_clock_ramp_longer_than_half_period():
    corner = cml_spec.load().corner(TYPICAL)
    ramp = plan()["clock_edge_ps"] * 1e-12 / kitflop.SLEW_SHARE
    with pytest.raises(KitFlopError, match="no flat top"):
        kitflop.divider_deck(corner, 1 / (2 * ramp) * 1.01, NETLIST, plan())


def test_start_state_from_output_inverters():
    assert kitflop.start_state(NETLIST, 1.08) == {"q": 0.0, "q_n": 1.08, "xflop.inner": 1.08, "xflop.store": 0.0}


def test_start_state_needs_one_inverter():
    with pytest.raises(KitFlopError, match="not driven by one inverter"):
        kitflop.start_state(CASES / "kitflop_nand_output.spice", 1.2)


# criterion on made-up waveforms

def divider(drop=(), highs=None, lows=None, high=VDD, low=0.0):
    """Q of a divide-by-2 that toggles DELAY after each clock edge except those in drop.

    highs and lows map the index of a high or low plateau of Q to its own level.
    """
    settings = plan()
    cycles = settings["settle_cycles"] + settings["measure_cycles"]
    time_axis = np.arange(0.0, cycles * PERIOD + 0.5e-12, 1e-12)
    ticks = [PERIOD / 2 + index * PERIOD for index in range(cycles)]
    clock = np.zeros_like(time_axis)
    for tick in ticks:
        rising = np.clip((time_axis - tick) / EDGE + 0.5, 0, 1)
        falling = np.clip((time_axis - tick - PERIOD / 2) / EDGE + 0.5, 0, 1)
        clock += VDD * (rising - falling)
    levels = [(0.0, (lows or {}).get(0, low))]
    state, counts = False, {True: 0, False: 1}
    for index, tick in enumerate(ticks):
        if index in drop:
            continue
        state = not state
        number = counts[state]
        counts[state] += 1
        level = (highs or {}).get(number, high) if state else (lows or {}).get(number, low)
        levels.append((tick + DELAY, level))
    points_t, points_v = [0.0], [levels[0][1]]
    for moment, level in levels[1:]:
        points_t += [moment - EDGE / 2, moment + EDGE / 2]
        points_v += [points_v[-1], level]
    points_t.append(time_axis[-1] + 1e-12)
    points_v.append(points_v[-1])
    q = np.interp(time_axis, points_t, points_v)
    return {"time": time_axis, "ck": clock, "q": q, "q_n": VDD - q, "i_flop": np.zeros_like(time_axis)}


def verdict(table):
    return kitflop.judge(table, FREQUENCY, plan(), VDD)


def test_clean_divider_passes():
    found = verdict(divider())
    assert found["passes"] and found["divides"]
    assert found["highest_low_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["lowest_high_v"] == pytest.approx(VDD, abs=1e-9)


@pytest.mark.parametrize("high, passes", [(0.9 * VDD + 1e-3, True), (0.9 * VDD - 1e-3, False)])
def test_high_rail_band(high, passes):
    assert verdict(divider(high=high))["passes"] is passes


@pytest.mark.parametrize("low, passes", [(0.1 * VDD - 1e-3, True), (0.1 * VDD + 1e-3, False)])
def test_low_rail_band(low, passes):
    assert verdict(divider(low=low))["passes"] is passes


# the high plateaus 2 and 4 lie whole in the first and the last output period of the window
@pytest.mark.parametrize("first, last", [(0.9 * VDD - 1e-3, 1.15), (1.15, 0.9 * VDD - 1e-3)])
def test_one_short_period_fails(first, last):
    found = verdict(divider(highs={2: first, 3: VDD, 4: last}))
    assert found["divides"]
    assert not found["passes"]
    assert found["lowest_high_v"] == pytest.approx(0.9 * VDD - 1e-3, abs=1e-9)


def test_one_high_low_period_fails():
    # the low plateaus 3 and 4 hold the only low levels of the middle output period
    found = verdict(divider(lows={3: 0.1 * VDD + 1e-3, 4: 0.1 * VDD + 1e-3}))
    assert found["highest_low_v"] == pytest.approx(0.1 * VDD + 1e-3, abs=1e-9)
    assert not found["passes"]


# low plateaus 2 and 3 set the first output period, 4 and 5 the last
@pytest.mark.parametrize("first, last", [(0.1 * VDD + 1e-3, 0.05), (0.05, 0.1 * VDD + 1e-3)])
def test_highest_low_of_every_period(first, last):
    found = verdict(divider(lows={2: first, 3: first, 4: last, 5: last}))
    assert found["highest_low_v"] == pytest.approx(0.1 * VDD + 1e-3, abs=1e-9)
    assert not found["passes"]


def test_missed_edge_in_the_window_fails():
    # the fifth clock edge follows the start of the window, where whole output periods still look right
    table = divider(drop={4})
    settings = plan()
    start = settings["settle_cycles"] * PERIOD
    stop = start + settings["measure_cycles"] * PERIOD
    assert not measure.divides(table["time"], table["ck"] - VDD / 2, [table["q"] - VDD / 2], start, stop, 2)
    found = verdict(table)
    assert not found["divides"] and not found["passes"]


def test_missed_edge_mid_window_fails():
    found = verdict(divider(drop={7}))
    assert not found["divides"] and not found["passes"]


def test_missed_edge_before_the_window_passes():
    assert verdict(divider(drop={1}))["passes"]


def test_too_few_clock_edges():
    table = divider()
    table["ck"] = np.zeros_like(table["ck"])
    with pytest.raises(measure.MeasureError, match="clock edges"):
        verdict(table)


# search

def fake_point(limit, calls):
    def point(corner_name, frequency, folder, netlist=None):
        calls.append(frequency)
        return {"passes": frequency <= limit, "divides": frequency <= limit, "energy_fj": 50.0 + frequency * 1e-9,
                "frequency_ghz": round(frequency * 1e-9, 9)}
    return point


def search(monkeypatch, tmp_path, limit):
    calls = []
    monkeypatch.setattr(kitflop, "point", fake_point(limit, calls))
    with ThreadPoolExecutor(max_workers=2) as pool:
        return kitflop.search(TYPICAL, pool, tmp_path, NETLIST), calls


def test_search_within_grid(monkeypatch, tmp_path):
    result, calls = search(monkeypatch, tmp_path, 3.33e9)
    resolution = plan()["resolution_ghz"]
    assert 3.33 - resolution <= result["rate_ghz"] <= 3.33
    assert not result["extended"] and result["grid_ghz"] == plan()["grid_ghz"]
    assert result["energy_fj_at_design"] == pytest.approx(52.0)
    assert result["passes_at_design"] is True
    assert len(calls) == len(set(calls))


def test_search_extends_grid(monkeypatch, tmp_path):
    result, _ = search(monkeypatch, tmp_path, 9.1e9)
    assert result["extended"]
    assert result["grid_ghz"] == plan()["grid_ghz"] + list(kitflop.EXTENSION_GHZ)
    assert 9.1 - plan()["resolution_ghz"] <= result["rate_ghz"] <= 9.1


def test_search_extended_top_passes(monkeypatch, tmp_path):
    with pytest.raises(KitFlopError, match=f"still divides at {kitflop.EXTENSION_GHZ[-1]:g} GHz"):
        search(monkeypatch, tmp_path, 20e9)


def test_search_design_fails(monkeypatch, tmp_path):
    result, _ = search(monkeypatch, tmp_path, 1.9e9)
    assert result["passes_at_design"] is False
    assert result["rate_ghz"] <= 1.9


# bad input

def test_missing_netlist(tmp_path):
    with pytest.raises(DeckError, match="no extracted netlist"):
        kitflop.point(TYPICAL, FREQUENCY, tmp_path / "run", tmp_path / "absent.spice")


def test_missing_netlist_command(tmp_path):
    with pytest.raises(SystemExit, match="kitflop: no extracted netlist"):
        kitflop.main(["--workers", "1", "--out", str(tmp_path), "--netlist", str(tmp_path / "absent.spice")])


def test_netlist_without_reset_pin(tmp_path):
    with pytest.raises(DeckError, match="ports"):
        kitflop.point(TYPICAL, FREQUENCY, tmp_path / "run", CASES / "kitflop_wrong_ports.spice")


# the reported rate against fixed-frequency runs on the extracted flip-flop

@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_rate_by_fixed_frequency_runs(tmp_path, corner):
    path = BUILD / "toggle" / kitflop.CELL / f"{corner}.json"
    assert path.is_file(), f"{path} is missing: run make kitflop"
    rate = json.loads(path.read_text())["rate_ghz"] * 1e9
    with ThreadPoolExecutor(max_workers=2) as pool:
        under, over = pool.map(lambda name, share: kitflop.point(corner, share * rate, tmp_path / name),
                               ("under", "over"), (0.95, 1.05))
    assert under["passes"]
    assert not over["passes"]
