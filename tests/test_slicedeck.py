import re
from dataclasses import replace

import numpy as np
import pytest

from knurl import channel, ngspice, pairs, slicedeck
from knurl import spec as cml_spec


@pytest.fixture(scope="module")
def table():
    return slicedeck.settings()


@pytest.fixture(scope="module")
def point(table):
    return slicedeck.chosen_point(table)


# the point and its sizes

def test_drawn_point_rebuilds_the_drawn_latch():
    point = slicedeck.drawn_point()
    drawn = pairs.point()
    size = slicedeck.nominal_sizes(point)
    assert size["hold"] == pytest.approx(drawn.hold_um_per_ua * drawn.i0_ua)
    assert size["tail"] == pytest.approx(drawn.tail_um_per_ua * drawn.i0_ua)
    assert size["load"] == pairs.load_size(drawn, slicedeck._rules())
    # the buffer's tail as sized by its two DC runs
    widths, _ = slicedeck.cell_widths(point, slicedeck.sizes(point))
    assert widths["cml_latch"] + widths["clock_buffer"] == pytest.approx(slicedeck.drawn_width("cml_latch"))
    assert widths["cml_dff"] == pytest.approx(slicedeck.drawn_width("cml_dff"))


def test_twice_the_current_doubles_the_densities_and_halves_the_load(point):
    one = slicedeck.nominal_sizes(point)
    two = slicedeck.nominal_sizes(replace(point, i0_ua=2 * point.i0_ua))
    assert two["hold"] == pytest.approx(2 * one["hold"])
    assert two["tail"] == pytest.approx(2 * one["tail"])
    assert two["buffers"]["clock"]["ua"] == pytest.approx(2 * one["buffers"]["clock"]["ua"])
    # the load doubles in width with the current and keeps the swing
    assert two["load"][0] == pytest.approx(2 * one["load"][0])
    assert two["input"] == one["input"]


@pytest.mark.parametrize("field, value", [("form", "three_rows"), ("i0_ua", 0.0), ("shift_mv", -1.0),
                                          ("buffer_share", True)])
def test_garbled_point(point, field, value):
    with pytest.raises(slicedeck.SliceError, match=field if field != "form" else "cell form"):
        replace(point, **{field: value})


def test_buffer_tails_carry_their_current(point, tmp_path):
    """Each buffer's tail is sized at slow to carry its current at its own drain-source voltage; a
    second run of the sized buffers gives it within 1%."""
    size = slicedeck.sizes(point)
    found = slicedeck.buffer_currents(point, size, tmp_path / "tails")
    for kind, current in found.items():
        assert current == pytest.approx(size["buffers"][kind]["ua"], rel=0.01), kind
    # a buffer's tail stands higher than a latch's, so it is sized narrower than the tail density
    assert size["buffers"]["clock"]["tail"] < slicedeck.nominal_sizes(point)["buffers"]["clock"]["tail"]


def test_lc_shift_by_hand(point, tmp_path):
    """The foot of the flip-flop clock buffer's common-mode rppd is VDD less the buffer's current
    through it, its resistance at slow with wcs the fit's offset plus slope times its length. The
    LC high level sits under that by the off device's current in its load."""
    size = slicedeck.sizes(point)
    figures = slicedeck.dc_figures(point, slicedeck.SLOW, tmp_path / "dc")
    width, length = size["buffers"]["clock"]["shift"]
    offset, slope = pairs.rppd_fit(width, slicedeck.SLOW)
    expected = 1.08 - figures["buffer_ua"] * 1e-6 * (offset + slope * length)
    assert figures["buffer_top_v"] == pytest.approx(expected, abs=2e-3)
    assert expected - 0.03 < figures["lc_high_v"] < figures["buffer_top_v"]
    # and the resistor was drawn for the stated shift at the buffer's current
    assert (offset + slope * length) * size["buffers"]["clock"]["ua"] * 1e-3 == pytest.approx(point.shift_mv,
                                                                                                 rel=0.01)


def test_half_width_in_two_rows_takes_the_wider_row():
    rules = slicedeck._rules()
    pairs_row = [(3, 0.13), (4, 0.13)]
    tail = [(16, 0.5)]
    one = pairs.half_width(pairs_row + tail, 0.5, rules, 1)
    two = pairs.half_width(pairs_row + tail, 0.5, rules, 2)
    only_tail = pairs.half_width(tail, 0.5, rules, 1)
    assert two == pytest.approx(only_tail)
    assert two < one
    with pytest.raises(pairs.PairError, match="one or two device rows"):
        pairs.half_width(tail, 0.5, rules, 3)


def test_two_row_cells_are_no_wider(point):
    size = slicedeck.nominal_sizes(point)
    one, _ = slicedeck.cell_widths(replace(point, form="one_row"), size)
    two, _ = slicedeck.cell_widths(replace(point, form="two_rows"), size)
    assert all(two[cell] <= one[cell] for cell in one)
    assert two["cml_dff"] < one["cml_dff"]
    for cell, width in two.items():
        assert abs(width / 0.48 - round(width / 0.48)) < 1e-6, cell


def test_flip_flop_pins_sit_over_their_stages(point):
    size = slicedeck.nominal_sizes(point)
    widths, pins = slicedeck.cell_widths(point, size)
    dff = pins["cml_dff"]
    # the clock buffer first, as drawn, then the master and the slave
    assert 0 < dff["CK"] < dff["D"] < dff["Q"] < 1
    assert dff["CK"] * widths["cml_dff"] == pytest.approx(widths["clock_buffer"] / 2)
    assert dff["D"] * widths["cml_dff"] == pytest.approx(widths["clock_buffer"] + widths["cml_latch"] / 2)


# devices

def fingers_of(text):
    """(drain, source, ad, as, pd, ps, m) of each device line, with the kit's units stripped."""
    found = []
    for line in text.splitlines():
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        found.append((words[1], words[3]) + tuple(float(values[key].rstrip("pu")) for key in ("ad", "as", "pd", "ps"))
                     + (int(values.get("m", 1)),))
    return found


def junction_set(devices):
    """Each finger's pair of (area, perimeter) junctions, in either order."""
    return sorted(tuple(sorted([(round(ad, 4), round(pd, 4)), (round(as_, 4), round(ps, 4))]))
                  for _, _, ad, as_, pd, ps, _ in devices)


def test_fingers_match_the_extraction():
    """The fingers of the input device at the point of [bias] against those of MD in the extracted latch."""
    drawn = pairs.point()
    width = drawn.input_um_per_ua * drawn.i0_ua
    text = slicedeck.mos("MD", "Q_N", "D", "SA", width, 0.13, "fingers")
    assert all("pre_layout=0" in line and "ng=" not in line for line in text.splitlines())
    extracted = "\n".join(line for line in (slicedeck.EXTRACTED / "cml_latch.spice").read_text().splitlines()
                          if line.startswith("X") and line.split()[2] == "D")
    assert len(extracted.splitlines()) == slicedeck.fingers(width)[0]
    assert junction_set(fingers_of(text)) == junction_set(fingers_of(extracted))


@pytest.mark.parametrize("width", [10.68, 4.5, 2.0, 20.8])
def test_multiplier_sums_to_the_fingers(width):
    """One finger with m = count carries the mean junctions, so m times each equals the fingers' sum."""
    fingers = fingers_of(slicedeck.mos("M", "D", "G", "S", width, 0.13, "fingers"))
    (multiplier,) = fingers_of(slicedeck.mos("M", "D", "G", "S", width, 0.13, "multiplier"))
    count = multiplier[6]
    assert count == len(fingers)
    for index in range(2, 6):
        assert count * multiplier[index] == pytest.approx(sum(finger[index] for finger in fingers), rel=1e-4)


def test_unknown_device_form():
    with pytest.raises(slicedeck.SliceError, match="device form"):
        slicedeck.mos("M", "D", "G", "S", 4.0, 0.13, "nokit_form")


def test_tail_matches_the_extraction():
    """The tail is two mirrored halves, as drawn, so four of its fingers end on an outer source."""
    drawn = pairs.point()
    width = drawn.tail_um_per_ua * drawn.i0_ua
    text = slicedeck.tail_pair("MT", "TAIL", width, drawn.tail_length_um, "fingers")
    extracted = "\n".join(line for line in (slicedeck.EXTRACTED / "cml_latch.spice").read_text().splitlines()
                          if line.startswith("X") and line.split()[2] == "VBN" and "tail" in line.lower().split()[1:4:2])
    assert len(text.splitlines()) == len(extracted.splitlines()) == 2 * slicedeck.fingers(width / 2)[0]
    assert junction_set(fingers_of(text)) == junction_set(fingers_of(extracted))


@pytest.mark.parametrize("width, count", [(10.68, 6), (4.5, 3), (2.0, 1)])
def test_junctions_follow_the_finger_count(width, count):
    """Shared diffusions are split between two fingers and end diffusions are whole; an odd count
    ends on a drain."""
    devices = fingers_of(slicedeck.mos("M", "D", "G", "S", width, 0.13, "fingers"))
    assert len(devices) == count
    ends = [device for device in devices if max(device[2], device[3]) > 0.3 * width / count]
    assert len(ends) == min(count, 2)
    area = sum(device[2] + device[3] for device in devices)
    finger = width / count
    assert area == pytest.approx(finger * (2 * slicedeck.END_DIFFUSION_UM
                                           + 2 * (count - 1) * slicedeck.INNER_DIFFUSION_UM))


def test_load_length_against_the_kit_model(tmp_path):
    """The rppd of the computed length carries I0 at the target swing at typical."""
    width, length = slicedeck._rppd(3000.0, 100.0)
    corner = cml_spec.load().corner("typ_1p20V_25C")
    deck = "\n".join([f"* rppd of {length} um"] + ngspice.header(corner) + [
        "i1 0 top 50u", f"xr top 0 0 rppd w={width:g}u l={length:g}u",
        ".control", "op", "let ohms = v(top) / 50e-6", "echo \"ohms = $&ohms\"", ".endc", ".end", ""])
    measured = ngspice.parse_figures(ngspice.run(deck, tmp_path / "rppd"))["ohms"]
    assert measured == pytest.approx(3000.0, rel=0.01)


def test_load_too_short():
    with pytest.raises(slicedeck.SliceError, match="shorter than 0.5 um"):
        slicedeck._rppd(100.0, 100.0)


# settings

def sizing_form(text, value):
    """The text with the form of [sizing] changed; [bias] names a form too."""
    head, tail = text.split("[sizing]\n", 1)
    return head + "[sizing]\n" + re.sub(r'^form = "\w+"', f'form = "{value}"', tail, count=1, flags=re.M)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("sine_amplitude_mv = ", "sine_amplitude = "), "no sine_amplitude_mv"),
    (lambda text: text.replace("grid_ghz = [1.0, 1.5,", "grid_ghz = [1.5, 1.0,"), "rising"),
    (lambda text: text.replace("grid_ghz = [1.0, 1.5, 2.0,", "grid_ghz = [1.0, 1.5,"), "must hold 2 GHz"),
    (lambda text: sizing_form(text, "three_rows"), "sizing.form"),
    (lambda text: text.replace("[sizing]", "[sizing_table]"), "has no i0_ua"),
    (lambda text: text.replace("design_ghz = 2.4", 'design_ghz = "fast"'), "not a number"),
    (lambda text: re.sub(r"sine_amplitude_mv = [0-9.]+", "sine_amplitude_mv = 150.1", text), "at most half"),
    (lambda text: text.replace("start_cycles = 4", "start_cycles = 4.5"), "not a whole number"),
    (lambda text: text.replace("nearest = true", 'nearest = "yes"'), "sizing.nearest"),
])
def test_garbled_settings(tmp_path, edit, message):
    path = tmp_path / "cml.toml"
    path.write_text(edit(cml_spec.SPEC.read_text()))
    with pytest.raises(slicedeck.SliceError, match=message):
        slicedeck.settings(path)


def test_missing_settings(tmp_path):
    with pytest.raises(slicedeck.SliceError, match="cannot read"):
        slicedeck.settings(tmp_path / "cml.toml")


def test_missing_extraction(tmp_path):
    with pytest.raises(slicedeck.SliceError, match="run make extract first"):
        slicedeck.coupling("cml_latch", tmp_path / "cml_latch.spice")


def test_no_wiring_from_an_unknown_cell():
    with pytest.raises(slicedeck.SliceError, match="no wiring from cml_nocell"):
        slicedeck.coupling("cml_nocell")


# the deck

def test_sine_source(point, table):
    true, complement = slicedeck.sine_lines(2.4e9, 1.08, point.swing_mv, 150.0)
    middle, amplitude, frequency = (float(word) for word in re.search(r"sin\((\S+) (\S+) (\S+)", true).groups())
    assert middle + amplitude == pytest.approx(1.08)
    assert middle - amplitude == pytest.approx(1.08 - point.swing_mv / 1000)
    assert frequency == pytest.approx(2.4e9)
    assert complement.rstrip(")").endswith(" 180")
    assert true.rstrip(")").endswith(" 0")


def test_flip_flop_takes_its_clock_through_its_buffer(point):
    size = slicedeck.nominal_sizes(point)
    text = slicedeck.flop_subckt("ff", size, slicedeck.coupling("cml_dff"), 1.0, False)
    devices = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    # buffer input at the CK pins, master clocked on CKI_N, slave on CKI
    assert devices["XBMA"][2] == "CK" and devices["XBMAN"][2] == "CK_N"
    assert devices["XMMCK"][2] == "CKI_N" and devices["XSMCK"][2] == "CKI"
    assert "XBRCM" in devices and devices["XBRCM"][1:3] == ["VDD", "TOP"]
    # the drawn cml_dff has its own clock buffer too, so its wiring stays on its nets: the CK pins
    # carry the drawn buffer input's, CKI the drawn buffer outputs', and CMB becomes the bench's TOP
    wires = [line.split() for line in text.splitlines() if line.startswith("CW")]
    nets = {net for words in wires for net in words[1:3]}
    assert {"CK", "CK_N", "CKI", "CKI_N", "TOP"} <= nets and "CMB" not in nets
    drawn = slicedeck.coupling("cml_dff")
    on_cki = sum(farads for key, farads in drawn.items() if "CKI" in key)
    assert sum(float(words[3]) for words in wires if "CKI" in words[1:3]) == pytest.approx(on_cki, rel=1e-3)
    assert any("CKI" in words[1:3] for words in wires)


def test_merged_and_dummy_matches_b_n(point):
    size = slicedeck.nominal_sizes(point)
    text = slicedeck.flop_subckt("ff", size, slicedeck.coupling("cml_dff"), 1.0, True)
    devices = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert devices["XMMBN"][1] == "M" and devices["XMMBD"][1] == "M_N"
    assert devices["XMMBD"][2] == devices["XMMBD"][3] == devices["XMMBN"][3] == "SCM"
    assert devices["XMMB"][1] == devices["XMMBE"][1] == "SAM" and devices["XMMBE"][2:4] == ["SCM", "SCM"]
    assert devices["XMMBN"][5:] == devices["XMMBD"][5:] == devices["XMMB"][5:] == devices["XMMBE"][5:]


def test_trunk_capacitance_is_length_times_the_channel_figures(point):
    plan, caps = slicedeck.trunks_for(point)
    figures = channel.load()["spaced"]
    for net in ("q3", "ck"):
        ground, coupling = caps[net]
        assert ground == pytest.approx(plan.lengths[net.upper()] * (figures["ground_ff_per_um"]
                                                                    + figures["neighbour_coupling_ff_per_um"]) * 1e-15)
        assert coupling == pytest.approx(plan.lengths[net.upper()] * figures["pair_coupling_ff_per_um"] * 1e-15)


def test_core_energy_against_the_tail_currents(tmp_path, point, table):
    """Six latch tails at I0, three flip-flop buffers at their share and the input buffer at 2·I0,
    times VDD over the input frequency."""
    # the supply currents settle within a cycle, so the run skips most of the settling
    short = dict(table, start_cycles=1, settle_periods=0)
    result = slicedeck.point_run(point, slicedeck.SLOW, 2.0e9, tmp_path / "slice", table=short)
    tails = (6 + 3 * point.buffer_share + 2) * point.i0_ua * 1e-6
    expected = 1.08 * tails / 2.0e9 * 1e15
    assert result["core_fj"] == pytest.approx(expected, rel=0.05)
    assert result["output_buffer_fj"] == pytest.approx(1.08 * point.i0_ua * 1e-6 / 2.0e9 * 1e15, rel=0.05)


# judging a run

def synthetic_run(table, frequency=2.4e9, swing=0.3, drop_at=None, delay=30e-12):
    """Ideal waveforms of a prescaler dividing by 4, 5 and 4, sampled every 2 ps. Every latch
    output crosses delay after the clock edge that opens it."""
    edges = slicedeck.schedule(frequency, table)
    period = 1 / frequency
    time_axis = np.arange(0.0, edges[-1], 2e-12)
    phase = (time_axis / period) % 1
    clock = np.where(phase < 0.5, 0.15, -0.15)
    levels = np.zeros(int(np.ceil(edges[-1] / period)) + 2)
    count = 0
    first = int(round(edges[0] / period))
    for index in range(len(levels)):
        segment = 0 if index * period < edges[1] else (1 if index * period < edges[2] else 2)
        ratio = slicedeck.RATIOS[segment]
        if index >= first:
            count = (count + 1) % ratio
        levels[index] = 1.0 if count < ratio // 2 else -1.0
    vdd = 1.08
    waves = {"time": time_axis, "clk": vdd - 0.15 + clock / 2, "clk_n": vdd - 0.15 - clock / 2}
    for net in slicedeck.LATCHES:
        amplitude = swing if net != drop_at else 0.1
        # slaves open on the rising clock, at the cycle start; masters on the falling, half a period on
        shift = delay if net.startswith("q") else period / 2 + delay
        state = levels[np.floor((time_axis - shift) / period).astype(int).clip(0)]
        waves[net] = vdd - amplitude / 2 + state * amplitude / 2
        waves[f"{net}_n"] = vdd - amplitude / 2 - state * amplitude / 2
    for index in (1, 2, 3):
        waves[f"c{index}"] = waves["clk"] - 0.16
        waves[f"c{index}_n"] = waves["clk_n"] - 0.16
    waves["ck"], waves["ck_n"] = waves["clk"], waves["clk_n"]
    waves["t1"] = np.full_like(time_axis, 0.2)
    near_edge = np.abs((time_axis / (period / 2) + 0.5) % 1 - 0.5) * period / 2 < 4e-12
    waves["t2"] = np.where(near_edge, 0.15, 0.2)
    waves["i_core"] = np.full_like(time_axis, -1e-3)
    waves["i_out"] = np.full_like(time_axis, -1e-4)
    return waves, slicedeck.Run(frequency, edges[-1], edges, [])


def test_judge_of_an_ideal_prescaler(table):
    settings_table = dict(table, _vdd=1.08)
    waves, run = synthetic_run(table)
    result = slicedeck.judge(waves, run, settings_table, 180.0)
    assert (result["ratio_mc_low"], result["ratio_mc_high"], result["ratio_mc_back"]) == (4, 5, 4)
    assert result["passes"]
    assert result["least_swing_mv"] == pytest.approx(300.0, abs=1.0)
    # 1 mA at 1.08 V and 2.4 GHz
    assert result["core_fj"] == pytest.approx(450.0, rel=1e-3)
    assert result["output_buffer_fj"] == pytest.approx(45.0, rel=1e-3)


def test_judge_rejects_a_swing_under_the_dynamic_least(table):
    settings_table = dict(table, _vdd=1.08)
    waves, run = synthetic_run(table, drop_at="m3")
    result = slicedeck.judge(waves, run, settings_table, 180.0)
    assert result["divides"] and not result["passes"]
    assert result["least_swing_mv"] == pytest.approx(100.0, abs=1.0)
    assert result["stages"]["latches"]["m3"]["least_swing_mv"] == pytest.approx(100.0, abs=1.0)
    assert result["stages"]["latches"]["q3"]["least_swing_mv"] == pytest.approx(300.0, abs=1.0)


@pytest.mark.parametrize("delay", [30e-12, 150e-12])
def test_stage_delay_from_the_opening_edge(table, delay):
    """A slave opens on the rising clock and a master on the falling, so an output that crosses
    delay after its own opening edge shows delay, whichever edge that is."""
    waves, run = synthetic_run(table, delay=delay)
    stages = slicedeck.stage_figures(waves, run, table)
    for net, entry in stages["latches"].items():
        assert entry["delay_ps"] == pytest.approx(delay * 1e12, abs=3.0), net
    assert stages["half_period_ps"] == pytest.approx(1e12 / 2.4e9 / 2)


def test_and_tail_at_the_clock_crossing(table):
    """t2 dips by 50 mV where the clock crosses and t1 is flat, so their least at a crossing differ."""
    waves, run = synthetic_run(table)
    tails = slicedeck.stage_figures(waves, run, table)["and_tail_v"]
    assert tails["t1"] == pytest.approx(0.2)
    assert tails["t2"] == pytest.approx(0.15, abs=0.01)


def test_stage_figures_of_a_stopped_clock(table):
    waves, run = synthetic_run(table)
    waves["c1"] = waves["c1_n"] = np.full_like(waves["time"], 0.9)
    with pytest.raises(slicedeck.measure.MeasureError, match="never crosses"):
        slicedeck.stage_figures(waves, run, table)


def test_drawn_point_takes_the_merged_and_pairs_of_bias():
    point = slicedeck.drawn_point()
    drawn = pairs.point()
    assert (point.a_um, point.b_um) == (pytest.approx(drawn.a_um_per_ua * drawn.i0_ua),
                                        pytest.approx(drawn.b_um_per_ua * drawn.i0_ua))
    assert (drawn.a_um_per_ua, drawn.b_um_per_ua) == (0.09, 0.06)
    assert (point.buffer_share, point.form) == (drawn.buffer_share, "one_row")


@pytest.mark.parametrize("value", ["0.0", '"wide"'])
def test_drawn_point_garbled_and_pair(tmp_path, value):
    text = cml_spec.SPEC.read_text()
    edited = re.sub(r"^a_um_per_ua = .*$", f"a_um_per_ua = {value}", text, count=1, flags=re.M)
    assert edited != text
    path = tmp_path / "cml.toml"
    path.write_text(edited)
    with pytest.raises(Exception, match="bias.a_um_per_ua"):
        slicedeck.drawn_point(path)
