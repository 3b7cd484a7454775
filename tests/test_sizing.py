import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

from knurl import loopgain, sizing, slicedeck
from knurl import spec as cml_spec


@pytest.fixture(scope="module")
def table():
    return slicedeck.settings()


# search points

def test_state_and_point_round_trip(table):
    point = slicedeck.chosen_point(table)
    state = sizing.state_of(point)
    assert state["clock_um_per_ua"] == pytest.approx(point.clock_um / point.i0_ua)
    assert sizing.point_of(state) == point
    # widths follow the current at the same density
    doubled = sizing.point_of(dict(state, i0_ua=2 * point.i0_ua))
    assert doubled.clock_um == pytest.approx(2 * point.clock_um)
    assert doubled.hold_um_per_ua == point.hold_um_per_ua


def test_point_without_an_axis(table):
    state = sizing.state_of(slicedeck.chosen_point(table))
    del state["shift_mv"]
    with pytest.raises(sizing.SizingError, match="no shift_mv"):
        sizing.point_of(state)


@pytest.mark.parametrize("edit, message", [
    (lambda axes: axes.pop("form"), "no axis form"),
    (lambda axes: axes.update(form=["one_row", "three_rows"]), "takes only"),
    (lambda axes: axes.update(i0_ua=[]), "list of values"),
    (lambda axes: axes.update(shift_mv=[120.0, -1.0]), "numbers above zero"),
    (lambda axes: axes.update(rounds=0), "at least 1"),
])
def test_garbled_axes(table, edit, message):
    changed = dict(table, search=dict(table["search"]))
    edit(changed["search"])
    with pytest.raises(sizing.SizingError, match=message):
        sizing.search_axes(changed)


def test_start_point_lies_on_the_axes(table):
    """The search starts at the point of [sizing], so each of its values is one of the axis's."""
    axes, _ = sizing.search_axes(table)
    state = sizing.state_of(slicedeck.chosen_point(table))
    for axis, values in axes.items():
        assert any(value == pytest.approx(state[axis]) if axis != "form" else value == state[axis]
                   for value in values), axis


# the band search

def fake_runs(passing):
    def fake_run(point, corner, frequency, folder, trunks=None, devices="multiplier", amplitude_mv=None, table=None):
        return {"frequency_ghz": round(frequency * 1e-9, 9), "passes": passing(frequency)}
    return fake_run


def test_search_band_only_above_the_design(monkeypatch, tmp_path, table):
    monkeypatch.setattr(sizing, "point_run", fake_runs(lambda frequency: 2.7e9 < frequency < 3.5e9))
    with ThreadPoolExecutor(max_workers=2) as pool:
        result = sizing.search(slicedeck.chosen_point(table), slicedeck.SLOW, pool, tmp_path, {}, table)
    assert result["f_max_ghz"] is None
    assert result["verdict"] == "divides only above 2.4 GHz"


@pytest.mark.parametrize("edge_ghz, expected", [(2.63, 2.63), (None, None), (1.2, 1.2)])
def test_search_finds_the_band_top(monkeypatch, tmp_path, table, edge_ghz, expected):
    monkeypatch.setattr(sizing, "point_run", fake_runs(lambda frequency: edge_ghz is not None
                                                       and frequency <= edge_ghz * 1e9))
    with ThreadPoolExecutor(max_workers=2) as pool:
        result = sizing.search(slicedeck.chosen_point(table), slicedeck.SLOW, pool, tmp_path, {}, table)
    if expected is None:
        assert result["f_max_ghz"] is None
    else:
        assert expected - table["resolution_ghz"] <= result["f_max_ghz"] <= expected
    assert [run["frequency_ghz"] for run in result["runs"]] == sorted(run["frequency_ghz"] for run in result["runs"])


def test_search_fails_when_the_band_reaches_the_grid_top(monkeypatch, tmp_path, table):
    monkeypatch.setattr(sizing, "point_run", fake_runs(lambda frequency: True))
    with ThreadPoolExecutor(max_workers=2) as pool, pytest.raises(sizing.measure.MeasureError,
                                                                  match="extend the grid"):
        sizing.search(slicedeck.chosen_point(table), slicedeck.SLOW, pool, tmp_path, {}, table)


def test_record_takes_energy_at_two_and_swing_at_the_design(table):
    point = slicedeck.chosen_point(table)
    runs = [{"frequency_ghz": 2.0, "least_swing_mv": 250.0, "core_fj": 1000.0, "clock_swing_mv": 200.0,
             "passes": True},
            {"frequency_ghz": 2.4, "least_swing_mv": 150.0, "core_fj": 800.0, "clock_swing_mv": 170.0,
             "passes": False}]
    result = {"f_max_ghz": 2.2, "verdict": "divides", "runs": runs, "label": point.label()}
    checks = {"eligible": True, "missed": [], "figures": {"loop_gain": 1.6}}
    row = sizing.record(point, result, checks, table)
    assert (row["core_fj"], row["least_swing_mv"], row["clock_swing_mv"]) == (1000.0, 150.0, 200.0)
    assert row["divides_at_two"] is True
    with pytest.raises(sizing.SizingError, match="no run at 2.4 GHz"):
        sizing.record(point, dict(result, runs=runs[:1]), checks, table)


# the loop-gain bound

def test_scaled_loop_gain_by_hand():
    """1.65 at 1378 ohm and 200 uA (276 mV) is 1.65 x 250 / 275.6 at the 250 mV least swing."""
    figures = {"loop_gain": 1.65, "load_ohms": 1378.0}
    assert loopgain.scaled(figures, 200.0, 250.0) == pytest.approx(1.65 * 250 / 275.6, rel=1e-6)
    with pytest.raises(loopgain.LoopError, match="no swing"):
        loopgain.scaled({"loop_gain": 1.65, "load_ohms": 0.0}, 200.0, 250.0)


@pytest.mark.parametrize("density, meets", [(0.1, False), (0.106, True)])
def test_loop_gain_bound_either_side(tmp_path, density, meets):
    """0.104 um per uA gives 1.50 at slow with rppd bcs scaled to 250 mV; 4% either side falls on
    either side of the least loop gain."""
    point = replace(slicedeck.chosen_point(), hold_um_per_ua=density)
    size = slicedeck.nominal_sizes(point)
    gain, _ = loopgain.bound(point.i0_ua, size["hold"], size["load"], tmp_path)
    assert (gain >= slicedeck.settings()["least_loop_gain"]) is meets


# DC least figures

LEAST = cml_spec.load().least["cml_latch"]


def latch_figures(**changes):
    point = slicedeck.chosen_point()
    figures = {"swing_mv": 300.0, "tail_vds_v": 0.2,
               "tail_ua": LEAST["tail_current_ua"] * point.i0_ua / cml_spec.load().i0_ua + 1.0}
    figures.update(changes)
    return point, figures


@pytest.mark.parametrize("changes, missed", [
    ({}, []),
    ({"tail_vds_v": LEAST["tail_vds_v"]}, []),
    ({"tail_vds_v": LEAST["tail_vds_v"] - 0.001}, ["tail"]),
    ({"swing_mv": LEAST["swing_mv"] - 0.1}, ["swing"]),
    ({"tail_ua": 1.0}, ["tail"]),
])
def test_dc_least_just_past_each_figure(changes, missed):
    point, figures = latch_figures(**changes)
    found = slicedeck.dc_least(point, figures, slicedeck.SLOW)
    assert [text.split()[0] for text in found] == missed


def test_dc_least_swing_of_bcs_and_of_the_and():
    point, figures = latch_figures(swing_mv=LEAST["swing_bcs_mv"] - 0.1)
    assert slicedeck.dc_least(point, figures, "slow_rppd_bcs") == [
        f"swing {LEAST['swing_bcs_mv'] - 0.1:.0f} mV under {LEAST['swing_bcs_mv']:g} mV"]
    merged = {"tail_vds_v": 0.2, "tail_ua": figures["tail_ua"], "and_high_mv": 300.0, "and_low_mv": -249.0}
    assert slicedeck.dc_least(point, merged, slicedeck.SLOW, "and")[0].startswith("swing 249")
    merged.update(and_high_mv=249.0, and_low_mv=-300.0)
    assert slicedeck.dc_least(point, merged, slicedeck.SLOW, "and")[0].startswith("swing 249")


# the pending row of the point

@pytest.mark.parametrize("text, listed", [
    ("library:other  reason\n", False),
    ("library:sizing:chosen_point  no point divides at 2.4 GHz\n", True),
])
def test_listed_miss(tmp_path, text, listed):
    path = tmp_path / "pending"
    path.write_text(text)
    assert sizing.listed_miss(path) is listed


def test_listed_miss_without_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("library:sizing:chosen_point\n")
    with pytest.raises(sizing.SizingError, match="has no reason"):
        sizing.listed_miss(path)


def test_listed_miss_without_list(tmp_path):
    with pytest.raises(sizing.SizingError, match="no pending list"):
        sizing.listed_miss(tmp_path / "pending")


def test_report_without_search(tmp_path):
    with pytest.raises(SystemExit, match="no search results"):
        sizing.main(["report", "--out", str(tmp_path), "--report", str(tmp_path / "report.rst")])


def test_report_of_a_search(tmp_path, table):
    point = slicedeck.chosen_point(table)
    row = {"point": {**vars(point)}, "label": point.label(), "f_max_ghz": 1.9, "verdict": "divides",
           "least_swing_mv": 150.0, "core_fj": 1000.0, "clock_swing_mv": 180.0, "eligible": False,
           "missed": ["loop gain 1.4 under 1.5"]}
    (tmp_path / "search.json").write_text(json.dumps({"rows": [row], "steps": [
        {"round": 1, "axis": "i0_ua", "from": 200.0, "to": 250.0}], "best": row["label"], "chosen": row["label"],
        "seconds": 10.0, "workers": 2}))
    sizing.main(["report", "--out", str(tmp_path), "--report", str(tmp_path / "report.rst")])
    text = (tmp_path / "report.rst").read_text()
    assert "1.900" in text and "loop gain 1.4 under 1.5" in text and "i0_ua" in text


# calibration against the extracted latch

@pytest.mark.parametrize("model, within", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_calibration_agreement(model, within):
    figures = {"extracted": {"rate_ghz": 2.0, "least_swing_mv": 200.0},
               "model": {"rate_ghz": 2.0 * model, "least_swing_mv": 200.0}}
    rows = sizing.agreement(figures, 10.0)
    assert rows["rate_ghz"][3] is within
    assert rows["least_swing_mv"][3] is True


def test_calibration_without_extracted_figure():
    figures = {"extracted": {"rate_ghz": 0.0, "least_swing_mv": 200.0},
               "model": {"rate_ghz": 2.0, "least_swing_mv": 200.0}}
    with pytest.raises(sizing.SizingError, match="extracted rate_ghz"):
        sizing.agreement(figures, 10.0)


# the dynamic least swing

def test_toggle_reads_the_dynamic_least_swing(monkeypatch, table):
    import tomllib
    from knurl import toggle
    assert toggle.dynamic_least_mv() == table["dynamic"]["least_swing_mv"]
    data = tomllib.loads(cml_spec.SPEC.read_text())
    del data["sizing"]["dynamic"]["least_swing_mv"]
    monkeypatch.setattr(toggle.cml_spec, "load", lambda: cml_spec.parse(data))
    with pytest.raises(toggle.ToggleError, match="no \\[sizing.dynamic\\] least_swing_mv"):
        toggle.dynamic_least_mv()


def test_dynamic_least_swing_past_its_limit_fails():
    import tomllib
    data = tomllib.loads(cml_spec.SPEC.read_text())
    data["sizing"]["dynamic"]["least_swing_mv"] = 601.0
    with pytest.raises(cml_spec.SpecError, match="least_swing_mv"):
        cml_spec.parse(data)


def test_stated_dynamic_least_swing_is_within_the_swing(table):
    point = slicedeck.chosen_point(table)
    assert 0 < table["dynamic"]["least_swing_mv"] < point.swing_mv


# wiring of the drawn cells against the bench

def test_wiring_table_scales_by_width(table):
    point = slicedeck.chosen_point(table)
    drawn = {cell: slicedeck.EXTRACTED / f"{cell}.spice" for cell in sizing.WIRED}
    rows = sizing.wiring_table(point, drawn)
    ratios = slicedeck.wiring_ratios(point, slicedeck.sizes(point))
    for cell, net, bench, found in rows:
        assert bench == pytest.approx(found * ratios[cell], rel=1e-6), (cell, net)


def test_wiring_table_of_an_unknown_cell(table):
    with pytest.raises(sizing.SizingError, match="no wiring for cml_nocell"):
        sizing.wiring_table(slicedeck.chosen_point(table), {"cml_nocell": slicedeck.EXTRACTED / "cml_latch.spice"})


# sensitivity and the device forms, on stand-in runs

def test_sensitivity_bisects_the_amplitude(monkeypatch, tmp_path, capsys):
    """A slice that divides from 40 mV per side: the bisection brackets 40 mV to its resolution, and a
    corner that never divides says so."""
    def fake_run(point, corner, frequency, folder, trunks=None, devices="multiplier", amplitude_mv=None,
                 table=None):
        return {"divides": corner == "typ_1p20V_25C" and amplitude_mv >= 40.0}

    monkeypatch.setattr(sizing, "point_run", fake_run)
    sizing.main(["sensitivity", "--out", str(tmp_path), "--workers", "2"])
    out = capsys.readouterr().out
    table = slicedeck.settings()
    step = slicedeck.chosen_point(table).swing_mv / 2 / 2 ** table["sensitivity"]["steps"]
    found = [float(value) for value in re.findall(r"typ_1p20V_25C, 2 GHz: divides 4, 5, 4 down to ([0-9.]+) mV", out)]
    assert len(found) == 1 and 40.0 <= found[0] < 40.0 + step
    assert "slow_1p08V_125C, 2 GHz: does not divide 4, 5, 4 even with a 150 mV sine" in out


@pytest.mark.parametrize("frequencies, message", [([], "list of frequencies"), ([2.0, -1.0], "list of frequencies"),
                                                  (2.0, "list of frequencies")])
def test_sensitivity_refuses_garbled_frequencies(monkeypatch, tmp_path, frequencies, message):
    table = slicedeck.settings()
    garbled = dict(table, sensitivity=dict(table["sensitivity"], frequency_ghz=frequencies))
    monkeypatch.setattr(sizing, "settings", lambda: garbled)
    with pytest.raises(SystemExit, match=message):
        sizing.main(["sensitivity", "--out", str(tmp_path)])


@pytest.mark.parametrize("differ", [False, True])
def test_confirm_compares_the_device_forms(monkeypatch, tmp_path, differ):
    def fake_run(point, corner, frequency, folder, trunks=None, devices="multiplier", amplitude_mv=None,
                 table=None):
        passes = frequency < 2.2e9 if devices == "multiplier" or not differ else frequency < 1.0e9
        return {"ratio_mc_low": 4, "ratio_mc_high": 5, "ratio_mc_back": 4, "least_swing_mv": 250.0,
                "clock_swing_mv": 150.0, "core_fj": 700.0, "passes": passes}

    monkeypatch.setattr(sizing, "point_run", fake_run)
    if differ:
        with pytest.raises(SystemExit, match="device forms disagree"):
            sizing.main(["confirm", "--out", str(tmp_path)])
    else:
        sizing.main(["confirm", "--out", str(tmp_path)])


@pytest.mark.parametrize("swing, chosen", [(255.0, 0.045), (254.999, 0.06)])
def test_least_b_pair_just_past_the_margin(swing, chosen):
    assert sizing.least_b_pair({0.06: 255.4, 0.045: swing}, 250.0, 5.0) == chosen


def test_least_b_pair_takes_the_least_density_in_either_order():
    assert sizing.least_b_pair({0.09: 260.0, 0.06: 256.0}, 250.0, 5.0) == 0.06
    assert sizing.least_b_pair({0.06: 256.0, 0.09: 260.0}, 250.0, 5.0) == 0.06
    # a wider pair that misses does not hide a narrower one that clears
    assert sizing.least_b_pair({0.09: 240.0, 0.06: 256.0}, 250.0, 5.0) == 0.06


def test_least_b_pair_none_clears():
    with pytest.raises(sizing.SizingError, match="no B pair density .* clears 250 mV by 5 mV"):
        sizing.least_b_pair({0.045: 250.7, 0.06: 254.9}, 250.0, 5.0)


@pytest.mark.parametrize("edit, message", [
    ("grid_um_per_ua = [0.06, 0.045]", "rising densities"),
    ("grid_um_per_ua = []", "rising densities"),
    ('grid_um_per_ua = ["wide"]', "rising densities"),
    ("margin_mv = -1.0", "margin_mv"),
    ("", "no b_pair table"),
])
def test_b_pair_table_garbled(tmp_path, edit, message):
    text = cml_spec.SPEC.read_text()
    start = text.index("[sizing.b_pair]")
    stop = text.index("\n\n", start)
    block = text[start:stop]
    if edit:
        key = edit.split(" =")[0]
        block = re.sub(rf"^{key} = .*$", edit, block, count=1, flags=re.M)
    else:
        block = ""
    path = tmp_path / "cml.toml"
    path.write_text(text[:start] + block + text[stop:])
    with pytest.raises(sizing.SizingError, match=message):
        sizing.b_pair_table(path)


def test_b_pair_table_as_stated():
    grid, margin = sizing.b_pair_table()
    assert margin == 5.0 and 0.06 in grid
