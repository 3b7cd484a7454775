import math
import re

import pytest

from knurl import channel, ngspice, sizing
from knurl import spec as cml_spec


@pytest.fixture(scope="module")
def table():
    return sizing.settings()


def test_drawn_point_rebuilds_the_drawn_latch(table):
    size = sizing.sizes(sizing.drawn_point(), table)
    assert size["hold"] == pytest.approx(10.68)
    assert size["tail"] == pytest.approx(32.0)
    assert sizing.cell_widths(sizing.drawn_point(), table)["cml_latch"] == pytest.approx(sizing.drawn_latch_width())


def test_twice_the_current_doubles_the_widths_and_halves_the_load(table):
    one = sizing.sizes(sizing.Point(100.0, 300.0, 6.0, 8.0), table)
    two = sizing.sizes(sizing.Point(200.0, 300.0, 6.0, 8.0), table)
    assert two["hold"] == pytest.approx(2 * one["hold"])
    assert two["tail"] == pytest.approx(2 * one["tail"])
    assert two["load_um"] < 0.55 * one["load_um"]


def fingers_of(text):
    """(drain, source, ad, as, pd, ps) of each device line, with the kit's units stripped."""
    found = []
    for line in text.splitlines():
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        found.append((words[1], words[3]) + tuple(float(values[key].rstrip("pu")) for key in ("ad", "as", "pd", "ps")))
    return found


def junction_set(devices):
    """Each finger's pair of (area, perimeter) junctions, in either order."""
    return sorted(tuple(sorted([(round(ad, 4), round(pd, 4)), (round(as_, 4), round(ps, 4))]))
                  for _, _, ad, as_, pd, ps in devices)


def test_devices_match_the_extraction():
    """The six fingers of a 10.68 um device against the six fingers of MD in the extracted latch."""
    text = sizing.mos("MD", "Q_N", "D", "SA", 10.68, 0.13)
    assert all("pre_layout=0" in line and "ng=" not in line for line in text.splitlines())
    extracted = "\n".join(line for line in sizing.EXTRACTED.read_text().splitlines()
                          if line.startswith("X") and line.split()[2] == "D")
    assert len(extracted.splitlines()) == 6
    assert junction_set(fingers_of(text)) == junction_set(fingers_of(extracted))


def test_tail_matches_the_extraction():
    """The tail is two mirrored halves, as drawn, so four of its fingers end on an outer source."""
    text = sizing.tail("MT", 32.0, 0.5)
    extracted = "\n".join(line for line in sizing.EXTRACTED.read_text().splitlines()
                          if line.startswith("X") and line.split()[2] == "VBN")
    assert len(text.splitlines()) == len(extracted.splitlines()) == 16
    assert junction_set(fingers_of(text)) == junction_set(fingers_of(extracted))


@pytest.mark.parametrize("width, count", [(10.68, 6), (4.5, 3), (2.0, 1)])
def test_junctions_follow_the_finger_count(width, count):
    """Shared diffusions are split between two fingers and end diffusions are whole; an odd count
    ends on a drain."""
    devices = fingers_of(sizing.mos("M", "D", "G", "S", width, 0.13))
    assert len(devices) == count
    ends = [device for device in devices if max(device[2], device[3]) > 0.3 * width / count]
    assert len(ends) == min(count, 2)
    area = sum(device[2] + device[3] for device in devices)
    finger = width / count
    assert area == pytest.approx(finger * (2 * sizing.END_DIFFUSION_UM + 2 * (count - 1) * sizing.INNER_DIFFUSION_UM))


def test_load_length_against_the_kit_model(tmp_path):
    """The rppd of the computed length carries I0 at the target swing at typical."""
    ohms = 3000.0
    length = sizing.load_length(ohms)
    corner = cml_spec.load().corner("typ_1p20V_25C")
    deck = "\n".join([f"* rppd of {length} um"] + ngspice.header(corner) + [
        "i1 0 top 50u", f"xr top 0 0 rppd w=0.5u l={length:g}u",
        ".control", "op", "let ohms = v(top) / 50e-6", "echo \"ohms = $&ohms\"", ".endc", ".end", ""])
    measured = ngspice.parse_figures(ngspice.run(deck, tmp_path / "rppd"))["ohms"]
    assert measured == pytest.approx(ohms, rel=0.01)


def test_load_too_short():
    with pytest.raises(sizing.SizingError, match="shorter than 0.5 um"):
        sizing.load_length(100.0)


def test_clock_source_edges(table):
    frequency = 2.4e9
    low, high = 0.78, 1.08
    true, complement = sizing.clock_source(frequency, 3e-9, low, high, table["clock_slew_ps"] * 1e-12)
    points = [float(word) for word in true.split()]
    times, values = points[0::2], points[1::2]
    assert all(second > first for first, second in zip(times, times[1:]))
    assert min(values) >= low - 1e-9 and max(values) <= high + 1e-9
    # the first edge starts half a period in and each edge is cut at the next one
    assert times[1] == pytest.approx(0.5 / frequency + sizing.measure.scaled_waveform(
        sizing.config.waveform(), table["clock_slew_ps"] * 1e-12)[0][0] - sizing.measure.scaled_waveform(
        sizing.config.waveform(), table["clock_slew_ps"] * 1e-12)[0][0], abs=1e-15)
    mirrored = [float(word) for word in complement.split()][1::2]
    assert all(math.isclose(a + b, low + high, abs_tol=1e-4) for a, b in zip(values, mirrored))


def test_trunk_capacitance_is_length_times_the_channel_figures(table):
    plan, caps = sizing.trunks_for(sizing.drawn_point(), table)
    figures = channel.load()["spaced"]
    ground, coupling = caps["q3"]
    assert ground == pytest.approx(plan.lengths["Q3"] * (figures["ground_ff_per_um"]
                                                         + figures["neighbour_coupling_ff_per_um"]) * 1e-15)
    assert coupling == pytest.approx(plan.lengths["Q3"] * figures["pair_coupling_ff_per_um"] * 1e-15)


def test_core_energy_against_the_tail_currents(tmp_path, table):
    """Six latch tails and two cml_buf_2 tails at I0 each, times VDD over the input frequency."""
    point = sizing.drawn_point()
    result = sizing.point_run(point, "slow_1p08V_125C", 1.0e9, tmp_path / "slice")
    tails = (6 + 2 * sizing.BUFFERS[point.buffer]) * point.i0_ua * 1e-6
    expected = 1.08 * tails / 1.0e9 * 1e15
    assert result["core_fj"] == pytest.approx(expected, rel=0.05)
    assert result["divides"]
    assert (result["ratio_mc_low"], result["ratio_mc_high"], result["ratio_mc_back"]) == (4, 5, 4)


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


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("clock_slew_ps = ", "clock_slew = "), "no clock_slew_ps"),
    (lambda text: text.replace("grid_ghz = [1.0, 1.5,", "grid_ghz = [1.5, 1.0,"), "rising"),
    (lambda text: text.replace('clock_buffer = "cml_buf_1"', 'clock_buffer = "cml_buf_3"', 1), "clock_buffer"),
    (lambda text: text.replace("[sizing]", "[sizing_table]"), "has no i0_ua"),
    (lambda text: text.replace("design_ghz = 2.4", 'design_ghz = "fast"'), "not a number"),
])
def test_garbled_settings(tmp_path, edit, message):
    path = tmp_path / "cml.toml"
    path.write_text(edit(cml_spec.SPEC.read_text()))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.settings(path)


def test_missing_extraction(tmp_path):
    with pytest.raises(sizing.SizingError, match="no extracted netlist"):
        sizing.wiring(tmp_path / "cml_latch.spice")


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


def synthetic_run(table, frequency=2.4e9, swing=0.3, drop_at=None):
    """Ideal waveforms of a prescaler dividing by 4, 5 and 4, sampled every 2 ps."""
    import numpy as np

    edges = sizing.schedule(frequency, table)
    period = 1 / frequency
    time_axis = np.arange(0.0, edges[-1], 2e-12)
    cycle = np.floor(time_axis / period).astype(int)
    clock = np.where((time_axis / period) % 1 < 0.5, -0.15, 0.15)
    levels = np.zeros_like(time_axis)
    count = 0
    first = int(round(edges[0] / period))
    for index in range(int(np.ceil(edges[-1] / period)) + 1):
        segment = 0 if index * period < edges[1] else (1 if index * period < edges[2] else 2)
        ratio = sizing.RATIOS[segment]
        if index >= first:
            count = (count + 1) % ratio
        levels[cycle == index] = 1.0 if count < ratio // 2 else -1.0
    vdd = 1.08
    waves = {"time": time_axis, "clk": vdd - 0.15 + clock / 2, "clk_n": vdd - 0.15 - clock / 2}
    for net in sizing.LATCHES:
        amplitude = swing if net != drop_at else 0.1
        waves[net] = vdd - amplitude / 2 + levels * amplitude / 2
        waves[f"{net}_n"] = vdd - amplitude / 2 - levels * amplitude / 2
    for name in ("ckm", "cks"):
        waves[name] = waves["clk"] - 0.24
        waves[f"{name}_n"] = waves["clk_n"] - 0.24
    waves["i_core"] = np.full_like(time_axis, -1e-3)
    waves["i_out"] = np.full_like(time_axis, -1e-4)
    return waves, sizing.Run(frequency, edges[-1], edges, [])


def test_judge_of_an_ideal_prescaler(table):
    settings_table = dict(table, _vdd=1.08)
    waves, run = synthetic_run(table)
    result = sizing.judge(waves, run, settings_table, 180.0)
    assert (result["ratio_mc_low"], result["ratio_mc_high"], result["ratio_mc_back"]) == (4, 5, 4)
    assert result["passes"]
    assert result["least_swing_mv"] == pytest.approx(300.0, abs=1.0)
    # 1 mA at 1.08 V and 2.4 GHz
    assert result["core_fj"] == pytest.approx(450.0, rel=1e-3)
    assert result["output_buffer_fj"] == pytest.approx(45.0, rel=1e-3)


def test_judge_rejects_a_swing_under_the_dynamic_least(table):
    settings_table = dict(table, _vdd=1.08)
    waves, run = synthetic_run(table, drop_at="m3")
    result = sizing.judge(waves, run, settings_table, 180.0)
    assert result["divides"] and not result["passes"]
    assert result["least_swing_mv"] == pytest.approx(100.0, abs=1.0)


def test_search_band_only_above_the_design(monkeypatch, tmp_path, table):
    monkeypatch.setattr(sizing, "point_run", lambda point, corner, frequency, folder, trunks=None: {
        "frequency_ghz": frequency * 1e-9, "passes": 2.7e9 < frequency < 3.5e9})
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        result = sizing.search(sizing.drawn_point(), "slow_1p08V_125C", pool, tmp_path, None, table)
    assert result["f_max_ghz"] is None
    assert result["verdict"] == "divides only above 2.4 GHz"


@pytest.mark.parametrize("edge_ghz, expected", [(2.63, 2.63), (None, None), (1.2, 1.2)])
def test_search_finds_the_band_top(monkeypatch, tmp_path, table, edge_ghz, expected):
    def fake_run(point, corner, frequency, folder, trunks=None):
        passes = edge_ghz is not None and frequency <= edge_ghz * 1e9
        return {"frequency_ghz": round(frequency * 1e-9, 9), "passes": passes}

    monkeypatch.setattr(sizing, "point_run", fake_run)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        result = sizing.search(sizing.drawn_point(), "slow_1p08V_125C", pool, tmp_path, None, table)
    if expected is None:
        assert result["f_max_ghz"] is None
    else:
        assert expected - table["resolution_ghz"] <= result["f_max_ghz"] <= expected
    assert [run["frequency_ghz"] for run in result["runs"]] == sorted(run["frequency_ghz"] for run in result["runs"])


def test_search_fails_when_the_band_reaches_the_grid_top(monkeypatch, tmp_path, table):
    monkeypatch.setattr(sizing, "point_run", lambda point, corner, frequency, folder, trunks=None: {
        "frequency_ghz": frequency * 1e-9, "passes": True})
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool, pytest.raises(sizing.measure.MeasureError, match="extend the grid"):
        sizing.search(sizing.drawn_point(), "slow_1p08V_125C", pool, tmp_path, None, table)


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
    point = sizing.chosen_point(table)
    assert 0 < table["dynamic"]["least_swing_mv"] < point.swing_mv


def test_merged_and_master_against_the_review(tmp_path, table):
    """The second design review found 0.19 to 0.20 V across the tail, 93 uA and a 307 mV swing
    (252 mV with rppd bcs) for the merged-AND master at 100 uA and 1.08 V."""
    point = sizing.drawn_point()
    slow = sizing.and_dc(point, "slow_1p08V_125C", 0.0, tmp_path / "slow", table)
    bcs = sizing.and_dc(point, "slow_rppd_bcs", 0.0, tmp_path / "bcs", table)
    assert 0.19 <= slow["tail_vds_v"] <= 0.20
    assert slow["tail_ua"] == pytest.approx(93.0, abs=1.0)
    assert slow["and_high_mv"] == pytest.approx(307.0, rel=0.03)
    assert bcs["and_high_mv"] == pytest.approx(252.0, rel=0.03)
    assert slow["and_low_mv"] < -250.0
