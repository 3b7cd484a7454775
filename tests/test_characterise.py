import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from knurl import characterise, config, measure, ngspice, pairs, rules as kit_rules, schematic, toggle, verilog
from knurl import spec as cml_spec
from knurl.benchdeck import Deck, DeckError, check_netlist
from knurl.characterise import CharacteriseError

from characterisation import rates_either_side

pytestmark = pytest.mark.usefixtures("shared_runs")

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUILD = ROOT / "build"
NETLIST = BUILD / "extracted" / "cml_latch.spice"
PORTS = ("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VDD", "VSS")
TYPICAL = "typ_1p20V_25C"
# independent runs of a test go two at a time, one for each core of the CI machine
WORKERS = 2


def built(path):
    assert path.is_file(), f"{path} is missing: run make library first"
    return path


def liberty_cell(corner=TYPICAL):
    library = verilog.parse(built(BUILD / "lib" / f"knurl_{corner}.lib").read_text())
    (cell,) = verilog.find(library, "cell", "cml_latch")
    return cell


def arc_table(cell, pin, related, name):
    (group,) = [child for child in verilog.find(cell, "pin", pin)]
    for timing in verilog.find(group, "timing"):
        if timing["attributes"]["related_pin"] == related:
            (table,) = verilog.find(timing, name)
            return table
    raise AssertionError(f"no arc {related} to {pin}")


def table_value(table, slew, load):
    first = [float(value) for value in table["attributes"]["index_1"][0].split(",")]
    second = [float(value) for value in table["attributes"]["index_2"][0].split(",")]
    return verilog.values(table)[first.index(slew)][second.index(load)]


# second simulation on the schematic netlist

@pytest.fixture(scope="module")
def schematic_arcs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    netlist = schematic.write("cml_latch", folder)
    ctx = characterise.context("cml_latch", TYPICAL, folder / "runs", netlist)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        data = pool.submit(characterise.data_arc_run, ctx, 0.12e-9, [0.016e-12])
        clock = pool.submit(characterise.clock_arc_run, ctx, 0.12e-9, [0.016e-12])
        return {"data": data.result(), "clock": clock.result()}


def schematic_delays(run):
    (row,) = run["rows"]
    delays = {}
    for edge in row["edges"]:
        found = edge["Q"]
        delays["rise" if found["rising"] else "fall"] = found["delay"]
    return delays


@pytest.mark.parametrize("related, run", [("D", "data"), ("CK", "clock")])
def test_delay_against_schematic(schematic_arcs, related, run):
    cell = liberty_cell()
    extracted = {edge: table_value(arc_table(cell, "Q", related, f"cell_{edge}"), 0.12, 0.016) * 1e-9
                 for edge in ("rise", "fall")}
    plain = schematic_delays(schematic_arcs[run])

    # the schematic lacks 71 fF of wiring, which slows the clock arc by up to a third, so the
    # bounds admit that and still refuse a factor of 2 either way
    for edge in ("rise", "fall"):
        assert 0.55 * extracted[edge] < plain[edge] < 1.02 * extracted[edge], (edge, plain, extracted)

    # a swapped rise and fall inverts the ratio, which then misses this 15% match
    assert extracted["fall"] / extracted["rise"] == pytest.approx(plain["fall"] / plain["rise"], rel=0.15)


def test_clock_arc_rise_and_fall_differ_enough_to_see_a_swap():
    cell = liberty_cell()
    rise = table_value(arc_table(cell, "Q", "CK", "cell_rise"), 0.12, 0.016)
    fall = table_value(arc_table(cell, "Q", "CK", "cell_fall"), 0.12, 0.016)
    # a swap takes the ratio r to 1 / r, which must then miss the 15% match with r
    ratio = fall / rise
    assert abs(1 / ratio - ratio) > 0.15 * ratio


# energy against a hand calculation

@pytest.mark.parametrize("corner", [TYPICAL, "slow_1p08V_125C"])
def test_energy_against_hand_calculation(corner):
    cell = liberty_cell(corner)
    (group,) = verilog.find(cell, "pin", "Q")
    (power,) = [child for child in verilog.find(group, "internal_power")
                if child["attributes"]["related_pin"] == "D"]
    load = 0.035
    total = sum(table_value(table, 0.12, load) for table in (verilog.find(power, "rise_power")[0],
                                                              verilog.find(power, "fall_power")[0]))
    vdd = cml_spec.load().corner(corner).vdd

    # the tail current is the same before and after a data edge, so the supplies give I VDD T
    # in both; what is left is the load's C VDD^2 of both outputs, taken off once per edge
    hand = -2 * load * 1e-12 * vdd ** 2
    assert total * 1e-12 == pytest.approx(hand, rel=0.03)


def test_energy_figures_are_femtojoules_in_the_result():
    result = json.loads(built(BUILD / "char" / "cml_latch" / f"{TYPICAL}.json").read_text())
    arc = next(arc for arc in result["arcs"] if arc["related"] == "D" and arc["pin"] == "Q")
    column = arc["loads_pf"].index(0.07)
    assert arc["rise_energy"][0][column] == pytest.approx(-0.07e-12 * 1.2 ** 2 * 1e15, rel=0.03)


# pin capacitance of the bias input: a second method

def test_bias_capacitance_against_ac(tmp_path, merged):
    ctx = characterise.context("cml_latch", TYPICAL, tmp_path, merged("cml_latch"))
    transient = characterise.bias_capacitance_run(ctx)["VBN"]

    corner = ctx.corner
    vbn = ctx.fixture_nodes["vbn"]
    lines = ["* VBN capacitance by AC"] + ngspice.header(corner)
    lines += [f".include {path.resolve()}" for path in ctx.includes + [ctx.netlist]]
    spec = cml_spec.load()
    shift, swing = spec.level_shift_mv["LC"] / 1000, spec.target_swing_mv / 1000
    lines += [f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", f"vck ck 0 {corner.vdd - shift}",
              f"vck_n ck_n 0 {corner.vdd - shift - swing}", f"vd d 0 {corner.vdd - swing}", f"vd_n d_n 0 {corner.vdd}",
              f"vbias vbn 0 dc {vbn} ac 1", ".nodeset v(q)=0.9 v(q_n)=1.2",
              "x1 d d_n ck ck_n q q_n vbn vdd vss cml_latch", ".control", "ac lin 1 100meg 100meg",
              "let farad = -imag(i(vbias)) / (2 * pi * 100e6)", 'echo "vbn_farad = $&farad"', ".endc", ".end", ""]
    output = ngspice.run("\n".join(lines), tmp_path / "ac")
    small_signal = ngspice.parse_figures(output)["vbn_farad"]

    # the transient step is 20 mV, so it sees the capacitance over a small range
    assert transient == pytest.approx(small_signal, rel=0.1)
    # the gates on VBN are the latch's and the clock buffer's tails, L = 0.5 um; a thin-oxide gate
    # holds between about 5 and 20 fF per um2 from depletion to strong inversion
    area = sum(float(re.search(r"w=([\d.]+)u", line).group(1)) * float(re.search(r"l=([\d.]+)u", line).group(1))
               for line in (ROOT / "cells" / "cml_latch.cdl").read_text().splitlines()
               if line.startswith("M") and line.split()[2] == "VBN")
    assert area == pytest.approx(0.5 * (48 + 43.45))
    assert 5e-15 * area < transient < 20e-15 * area


# failing inputs

@pytest.mark.parametrize("name, message", [
    ("netlist_two_subckt.spice", "exactly one subcircuit"),
    ("netlist_wrong_ports.spice", "ports"),
    ("netlist_no_ends.spice", "no .ends"),
    ("netlist_garbled_line.spice", "not understood"),
    ("netlist_no_devices.spice", "no device"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(DeckError, match=message):
        check_netlist(CASES / name, "cml_latch", PORTS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="no extracted netlist"):
        characterise.context("cml_latch", TYPICAL, tmp_path, tmp_path / "absent.spice")


def test_garbled_netlist_fails_before_any_run(tmp_path):
    with pytest.raises(DeckError):
        characterise.context("cml_latch", TYPICAL, tmp_path, CASES / "netlist_garbled_line.spice")


def test_ngspice_error_fails_the_run(tmp_path):
    ctx = characterise.context("cml_latch", TYPICAL, tmp_path)
    ctx.includes = ctx.includes + [CASES / "bench_bad_include.sp"]
    with pytest.raises(ngspice.SpiceError, match="ngspice failed"):
        characterise.data_arc_run(ctx, 0.12e-9, [0.001e-12])


def test_run_without_waveform_fails(tmp_path):
    deck = "* no measurement\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    ngspice.run(deck, tmp_path / "run")
    with pytest.raises(ngspice.SpiceError, match="no waveform file"):
        ngspice.read_table(tmp_path / "run" / "wave.txt", ["a"])


def test_unknown_cell_fails():
    with pytest.raises(CharacteriseError, match="nokit_latch"):
        characterise.family("nokit_latch")


# table bends

def test_bend_points_find_a_kink():
    axis = [1, 2, 3, 4, 5]
    values = [10, 10, 10, 20, 30]
    assert characterise.bend_points(values, axis) == [2.5, 3.5]


def test_bend_points_leave_a_straight_line():
    assert characterise.bend_points([1, 3, 5, 7, 9], [1, 2, 3, 4, 5]) == []


def test_bend_points_just_under_the_share():
    axis = [0.0, 1.0, 2.0]
    bend = characterise.BEND_SHARE * 8 * 100
    assert characterise.bend_points([100, 100 + bend * 0.99 / 2, 100 + bend * 0.99], axis) == []


# toggle rate

def recorded_divider():
    data = np.loadtxt(CASES / "divider_2ghz_typ.txt")
    names = ["time", "ck", "ck_n", "m", "m_n", "q", "q_n"]
    return {name: data[:, index] for index, name in enumerate(names)}


def plan():
    return cml_spec.load().toggle


def test_recorded_divider_divides():
    # resampled at 20 ps from the toggle run of two extracted latches at 2 GHz, typical corner
    verdict = toggle.judge(recorded_divider(), 2e9, plan(), 0.2)
    assert verdict["divides"] and verdict["passes"]
    assert 200 < verdict["least_swing_mv"] < 250


def test_recorded_divider_just_past_the_swing_limit():
    least = toggle.judge(recorded_divider(), 2e9, plan(), 0.0)["least_swing_mv"] / 1000
    assert toggle.judge(recorded_divider(), 2e9, plan(), least - 1e-4)["passes"]
    assert not toggle.judge(recorded_divider(), 2e9, plan(), least + 1e-4)["passes"]


def test_recorded_divider_too_short_for_its_window_fails():
    with pytest.raises(measure.MeasureError, match="too few"):
        toggle.judge(recorded_divider(), 1e9, plan(), 0.0)


def test_recorded_divider_with_the_clock_for_an_output_does_not_divide():
    table = dict(recorded_divider())
    table["m"], table["m_n"] = table["ck"], table["ck_n"]
    assert not toggle.judge(table, 2e9, plan(), 0.0)["divides"]


def test_recorded_divider_least_swing_by_hand():
    table = recorded_divider()
    period = 1 / 2e9
    start = plan()["settle_cycles"] * period
    least = math.inf
    for index in range(plan()["measure_cycles"] // 2):
        low = start + index * 2 * period
        inside = (table["time"] >= low) & (table["time"] <= low + 2 * period)
        for name in ("q", "q_n", "m", "m_n"):
            least = min(least, table[name][inside].max() - table[name][inside].min())
    assert toggle.judge(table, 2e9, plan(), 0.0)["least_swing_mv"] == pytest.approx(least * 1e3)


@pytest.mark.parametrize("corner", [TYPICAL])
def test_toggle_rate_by_fixed_frequency_runs(tmp_path, merged, corner):
    result = json.loads(built(BUILD / "toggle" / "cml_latch" / f"{corner}.json").read_text())
    rate = result["rate_ghz"] * 1e9
    under, over = rates_either_side("cml_latch", corner, rate, tmp_path, merged("cml_latch"), WORKERS)
    assert under["passes"]
    assert not over["passes"]


# datasheet figures against a hand calculation

def rppd_ohms(corner):
    models = ngspice.model_dir()
    text = (models / "cornerRES.lib").read_text()
    block = text.split(f".LIB res_{corner.res}\n", 1)[1].split(".ENDL", 1)[0]
    sheet = float(re.search(r"rsh_rppd\s*=\s*([0-9.]+)", block).group(1))
    width, length = pairs.load_size(pairs.point(), kit_rules.load())
    return sheet * length / width


@pytest.mark.parametrize("corner_name", [TYPICAL, "slow_1p08V_125C"])
def test_swing_is_tail_current_times_load(corner_name):
    corner = cml_spec.load().corner(corner_name)
    static = json.loads(built(BUILD / "char" / "cml_latch" / f"{corner_name}.json").read_text())["static"]
    when = "CK&D&IQ"

    # the whole tail current flows through one load, whose heads add a little to its body; the cell's
    # current is the latch's tail and the clock buffer's, which carries its share of I0
    share = pairs.point().buffer_share
    expected = static["cell_current_ua"][when] / (1 + share) * 1e-6 * rppd_ohms(corner) * 1e3
    assert static["swing_mv"][when] == pytest.approx(expected, rel=0.08)


# schematic netlist

def test_schematic_refuses_a_two_terminal_rppd():
    text = ".subckt cell A B VSS\nXR1 A B rppd w=0.5u l=5u\n.ends\n"
    with pytest.raises(schematic.SchematicError, match="rppd needs 3 terminals, found 2"):
        schematic.spice_from_cdl(text)


def test_schematic_mos_call():
    text = ".subckt cell A B VSS\nMN B A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends\n"
    assert schematic.spice_from_cdl(text).splitlines()[1] == "XMN B A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1"


def test_committed_cdl_writes_rppd_in_the_kit_form():
    for path in sorted((schematic.ROOT / "cells").glob("*.cdl")):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].startswith("*"):
                continue
            if "rppd" in [word.lower() for word in words]:
                assert words[0][0] in "rR" and len(words[1:words.index("rppd")]) == 3, line


def test_schematic_keeps_the_kit_form_of_rppd():
    text = ".subckt cell A B VSS\nRR1 A B VSS rppd w=0.5u l=5u\n.ends\n"
    assert schematic.spice_from_cdl(text).splitlines()[1] == "XRR1 A B VSS rppd w=0.5u l=5u"


@pytest.mark.parametrize("text, message", [
    (".subckt cell A\nXR1 A rppd w=1u l=1u\n.ends\n", "terminals"),
    (".subckt cell A B\nC1 A B 1f\n.ends\n", "no kit device"),
    ("XR1 A B rppd w=1u l=1u\n", "outside"),
    (".subckt cell A B\nRR1 A B VSS rppd w=1u l=1u\n", "no closed"),
])
def test_schematic_garbled(text, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.spice_from_cdl(text)


# driver waveform

def test_committed_waveform_is_the_measured_one(tmp_path, merged):
    from knurl import driver

    measured = driver.measure_waveform(TYPICAL, tmp_path, merged("cml_latch"))["points"]
    committed = config.waveform()
    assert [share for _, share in committed] == [share for _, share in measured]
    for (first, _), (second, _) in zip(committed, measured):
        assert first == pytest.approx(second, abs=0.02)


# assembling tables from runs

def synthetic_run(slew, loads, related="D"):
    rows = []
    for load in loads:
        edges = []
        for rising in (True, False):
            delay = (100 + 1000 * load + 10 * slew + (5 if rising else 0)) * 1e-12
            found = {"delay": delay, "slew": 2 * delay, "rising": rising, "swing": 0.3}
            other = dict(found, rising=not rising)
            edges.append({"Q": found, "Q_N": other, "energy": -(load * 1e-12) * 1.44, "charge": {}, "step": 0.3})
        rows.append({"load_pf": load, "edges": edges})
    return {"slew_ns": slew, "related": related, "rows": rows}


def test_tables_take_an_extra_load_in_order():
    runs = [synthetic_run(0.02, [0.001, 0.016]), synthetic_run(0.12, [0.001, 0.016])]
    runs.append(synthetic_run(0.02, [0.006]))
    runs.append(synthetic_run(0.12, [0.006]))
    slews, loads, tables = characterise.tables_from(characterise.merge_runs(runs))
    assert slews == [0.02, 0.12]
    assert loads == [0.001, 0.006, 0.016]
    rise = characterise.grid(tables[("Q", "rise")]["delay"], slews, loads)
    fall = characterise.grid(tables[("Q", "fall")]["delay"], slews, loads)
    assert rise[1][2] == pytest.approx((100 + 16 + 1.2 + 5) * 1e-3)
    assert fall[0][1] == pytest.approx((100 + 6 + 0.2) * 1e-3)


def test_tables_refuse_a_missing_point():
    runs = [synthetic_run(0.02, [0.001, 0.016]), synthetic_run(0.12, [0.001])]
    slews, loads, tables = characterise.tables_from(characterise.merge_runs(runs))
    with pytest.raises(CharacteriseError, match="no measurement"):
        characterise.grid(tables[("Q", "rise")]["delay"], slews, loads)


# a recorded edge

def recorded_edge():
    data = np.loadtxt(CASES / "latch_edge_typ.txt")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def test_recorded_edge_senses():
    # resampled at 10 ps from a data arc run at the typical corner: 120 ps slew, 16 fF on each output
    time, data, true_out, false_out = recorded_edge()
    rise = measure.edge(time, data, true_out, 1.05, True, 0.15e-9, 3.59e-9)
    fall = measure.edge(time, data, false_out, 1.05, True, 0.15e-9, 3.59e-9)
    assert rise["rising"] and not fall["rising"]
    assert 0.28 < rise["swing"] < 0.32 and 0.28 < fall["swing"] < 0.32

    # the output that falls is pulled by the tail, so it is faster than the one the load lifts
    assert fall["delay"] < rise["delay"] and fall["slew"] < rise["slew"]


def test_recorded_edge_by_hand():
    time, data, true_out, _ = recorded_edge()
    inside = (time > 0.15e-9) & (time < 3.59e-9)
    low, high = true_out[time <= 0.15e-9][-1], true_out[inside][-1]

    # both waveforms rise monotonically through the middle, so each can be inverted
    rising = inside & (data > 0.91) & (data < 1.19)
    t_in = np.interp(1.05, data[rising], time[rising])
    middle = inside & (true_out > low + 0.1 * (high - low)) & (true_out < low + 0.9 * (high - low))
    t_out = np.interp((low + high) / 2, true_out[middle], time[middle])
    found = measure.edge(time, data, true_out, 1.05, True, 0.15e-9, 3.59e-9)
    assert found["delay"] == pytest.approx(t_out - t_in, abs=0.2e-12)


def test_recorded_edge_against_the_wrong_input_edge_fails():
    time, data, true_out, _ = recorded_edge()
    with pytest.raises(measure.MeasureError, match="falling crossing"):
        measure.edge(time, data, true_out, 1.05, False, 0.15e-9, 3.59e-9)


@pytest.mark.parametrize("corner_name", [TYPICAL, "slow_1p08V_125C"])
def test_divider_energy_against_hand_calculation(corner_name):
    corner = cml_spec.load().corner(corner_name)
    toggle_result = json.loads(built(BUILD / "toggle" / "cml_latch" / f"{corner_name}.json").read_text())
    static = json.loads(built(BUILD / "char" / "cml_latch" / f"{corner_name}.json").read_text())["static"]
    current = static["cell_current_ua"]["CK&D&IQ"] * 1e-6

    # two tails at their static current over one input period; at the clock crossings the
    # tails lose a few percent of it
    hand = 2 * current * corner.vdd / (toggle_result["design_ghz"] * 1e9)
    assert toggle_result["energy_fj_at_design"] * 1e-15 == pytest.approx(hand, rel=0.12)
    assert toggle_result["energy_fj_at_design"] * 1e-15 < hand


# flip-flop recipe

FLIP_FLOP = "cml_dff"


def test_recipes_start_with_the_clock_at_rest():
    flip_flop = characterise.family(FLIP_FLOP)
    assert isinstance(flip_flop, characterise.FlipFlop) and not flip_flop.data_arc
    assert flip_flop.inputs == ("D", "CK") and flip_flop.outputs == ("Q", "Q_N")
    assert flip_flop.start(True) == {"D": True, "CK": False}
    latch = characterise.family("cml_latch")
    assert latch.data_arc and latch.clock == "CK"
    assert latch.start(True) == {"D": True, "CK": True}


def after_edge(recipe, levels, stored, pin, high):
    """Input levels and stored bit after one input edge, by the cell's logic."""
    clock_rises = pin == recipe.clock and high and not levels[pin]
    levels = dict(levels, **{pin: high})
    if isinstance(recipe, characterise.FlipFlop):
        return levels, all(levels[data] for data in recipe.data_pins) if clock_rises else stored
    return levels, levels[recipe.data] if levels[recipe.clock] else stored


def holds(when, levels, stored):
    expression = when.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return eval(expression, {}, dict(levels, IQ=stored))


def walk(recipe):
    """Levels and stored bit before and after every step of the clock arc plan."""
    levels, stored = recipe.start(False), False
    steps = {}
    for name, pin, high, _ in recipe.plan():
        following = after_edge(recipe, levels, stored, pin, high)
        steps[name] = (pin, high, (levels, stored), following)
        levels, stored = following
    return steps


@pytest.mark.parametrize("cell", ["cml_latch", FLIP_FLOP])
def test_plan_moves_the_output_in_the_arc_steps_alone(cell):
    recipe = characterise.family(cell)
    assert recipe.captures == {"open_rise": True, "open_fall": False}
    steps = walk(recipe)
    for name, (pin, high, (levels, stored), (_, after)) in steps.items():
        # a deck drops an edge to the level a pin already has, so every step must move its pin
        assert levels[pin] != high, name
        assert (stored, after) == {"open_rise": (False, True), "open_fall": (True, False)}.get(name, (stored, stored))


@pytest.mark.parametrize("cell", ["cml_latch", FLIP_FLOP])
def test_input_energy_steps_keep_their_state(cell):
    recipe = characterise.family(cell)
    steps = walk(recipe)
    for pin, rise, fall, when in recipe.energies():
        for name, sense in ((rise, True), (fall, False)):
            moved, high, before, after = steps[name]
            assert (moved, high) == (pin, sense), name
            assert holds(when, *before) and holds(when, *after), (name, when)


def test_flip_flop_toggles_its_data_in_both_clock_states():
    whens = [(pin, when) for pin, _, _, when in characterise.family(FLIP_FLOP).energies()]
    assert whens == [("D", "!CK"), ("CK", "(D&IQ)|(!D&!IQ)"), ("D", "CK")]


@pytest.mark.parametrize("cell", ["cml_latch", FLIP_FLOP])
def test_static_states_end_where_their_names_say(cell):
    recipe = characterise.family(cell)
    states = recipe.states(0.02e-9)
    assert len(states) == 4
    for when, (levels, events, stored) in states.items():
        for _, pin, high, _ in sorted(events):
            assert levels[pin] != high, when
            levels, stored = after_edge(recipe, levels, stored, pin, high)
        assert holds(when, levels, stored), when


def quiet_steps(recipe, closed_pf, held_pf):
    quiet = {}
    for name, pin, _, _ in recipe.plan():
        if name in ("open_rise", "open_fall"):
            continue
        farad = (held_pf if name.endswith("held") else closed_pf) * 1e-12 if pin == recipe.data else 0.04e-12
        quiet[name] = {"energy": (1.0 if name.endswith("held") else 2.0) * 1e-15, "step": 0.3,
                       "charge": {pin: 0.3 * farad, characterise.complement(pin): -0.3 * farad}}
    return quiet


def test_flip_flop_assembles_as_the_latch_does():
    recipe = characterise.family(FLIP_FLOP)
    runs = []
    for slew in (0.02, 0.12):
        run = synthetic_run(slew, [0.001, 0.016], related="CK")
        run["quiet"] = quiet_steps(recipe, 0.016, 0.010)
        runs.append(run)
    constraints = [table_part(kind, rises, slew, 0.05 - slew / 10, "same rested" if slew < 0.1 else "opposite running")
                   for slew in (0.12, 0.02) for kind in ("setup", "hold") for rises in (True, False)]
    static = {"leakage_nw": {"CK&D&IQ": 1.0}, "swing_mv": {"CK&D&IQ": 300.0}, "cell_current_ua": {"CK&D&IQ": 200.0}}
    result = characterise.assemble(FLIP_FLOP, TYPICAL, recipe, [], runs, constraints, static, {"VBN": 0.25e-12})
    assert [(arc["pin"], arc["related"], arc["type"], arc["sense"]) for arc in result["arcs"]] == [
        ("Q", "CK", "rising_edge", "non_unate"), ("Q_N", "CK", "rising_edge", "non_unate")]
    assert [(entry["kind"], entry["data_rises"], entry["slews_ns"]) for entry in result["constraints"]] == [
        ("setup", True, [0.02, 0.12]), ("setup", False, [0.02, 0.12]),
        ("hold", True, [0.02, 0.12]), ("hold", False, [0.02, 0.12])]
    assert [entry["values_ns"] for entry in result["constraints"]] == [pytest.approx([0.048, 0.038])] * 4
    assert [entry["worst"] for entry in result["constraints"]] == [["same rested", "opposite running"]] * 4
    assert [(entry["pin"], entry["when"], entry["rise"]) for entry in result["input_energy"]] == [
        ("D", "!CK", [2.0, 2.0]), ("CK", "(D&IQ)|(!D&!IQ)", [2.0, 2.0]), ("D", "CK", [1.0, 1.0])]

    # two edges of D with the clock low and two with it high, in each of two runs
    assert result["capacitance_pf"]["D"]["mean"] == pytest.approx(0.013)
    assert result["capacitance_pf"]["D"]["count"] == 8
    assert set(result["capacitance_pf"]) == {"D", "D_N", "CK", "CK_N", "VBN"}


# pin capacitance from charge and level step

def charged_run(slew, related, deck, charge):
    run = synthetic_run(slew, [0.001, 0.016], related=related)
    step = characterise.level_step(deck, related)
    for row in run["rows"]:
        for edge, rises in zip(row["edges"], (True, False)):
            edge["charge"] = {related: charge if rises else -charge,
                              characterise.complement(related): -charge if rises else charge}
            edge["step"] = step
    return run


def test_pin_capacitance_is_charge_over_the_level_step():
    recipe = characterise.family("cml_latch")
    corner = cml_spec.load().corner(TYPICAL)
    data, clock = ["vdd - 0.42", "vdd - 0.06"], ["0.55", "0.8"]
    levels = {"D": data, "D_N": data, "CK": clock, "CK_N": clock,
              "Q": ["vdd - 0.25", "vdd - 0.05"], "Q_N": ["vdd - 0.25", "vdd - 0.05"]}
    setup = config.CellSetup(name="cml_latch", ports=PORTS, levels=levels, fixture="", start={})
    deck = Deck("pin capacitance", setup, corner, None, [], config.waveform(), recipe.inputs, recipe.outputs)

    # steps of 0.36 V on the data pins and 0.25 V on the clock pins
    assert characterise.level_step(deck, "D") == pytest.approx(0.36, rel=1e-9)
    assert characterise.level_step(deck, "CK") == pytest.approx(0.25, rel=1e-9)

    # 7.2 fC on each data edge, 5.4 fC on each data edge with the latch closed, 4.0 fC on each clock edge
    quiet = {}
    for name, pin, high, _ in recipe.plan():
        if name in ("open_rise", "open_fall"):
            continue
        charge = 5.4e-15 if pin == "D" else 4.0e-15
        quiet[name] = {"energy": 1e-15, "step": characterise.level_step(deck, pin),
                       "charge": {pin: charge if high else -charge,
                                  characterise.complement(pin): -charge if high else charge}}
    data_runs = [charged_run(slew, "D", deck, 7.2e-15) for slew in (0.02, 0.12)]
    clock_runs = [dict(charged_run(slew, "CK", deck, 4.0e-15), quiet=quiet) for slew in (0.02, 0.12)]
    history = recipe.histories[0]
    constraints = [{"pin": "D", "kind": kind, "data_rises": rises, "worst": history.label, "slews_ns": [slew],
                    "values_ns": [0.05], "searched": {history.label: 0.05}, "checked": []}
                   for kind in ("setup", "hold") for rises in (True, False) for slew in (0.02, 0.12)]
    result = characterise.assemble("cml_latch", TYPICAL, recipe, data_runs, clock_runs, constraints, {},
                                   {"VBN": 0.25e-12})

    # four data edges at 7.2 / 0.36 = 20 fF and four at 5.4 / 0.36 = 15 fF, twelve clock edges at 4.0 / 0.25 = 16 fF
    for pin in ("D", "D_N"):
        figure = result["capacitance_pf"][pin]
        assert figure["count"] == 8
        assert figure["mean"] == pytest.approx(0.0175, rel=1e-9)
        assert (figure["least"], figure["most"]) == pytest.approx((0.015, 0.020), rel=1e-9)
    for pin in ("CK", "CK_N"):
        figure = result["capacitance_pf"][pin]
        assert figure["count"] == 12
        assert (figure["mean"], figure["least"], figure["most"]) == pytest.approx((0.016,) * 3, rel=1e-9)


# constraint histories

@pytest.mark.parametrize("history", characterise.family(FLIP_FLOP).histories)
@pytest.mark.parametrize("old", [False, True])
def test_flip_flop_prelude_leaves_the_stored_bit_and_the_old_data(history, old):
    recipe = characterise.family(FLIP_FLOP)
    close, slew = 10e-9, 0.02e-9
    levels, events, stored = recipe.prelude(history, old, close, slew, config.waveform())
    assert stored == (old != history.opposite)
    start = levels
    for moment, pin, high, _ in sorted(events):
        assert levels[pin] != high and moment < close, (history.label, pin)
        levels, stored_after = after_edge(recipe, levels, stored, pin, high)
        assert stored_after == stored, history.label
    assert levels == {"D": old, "CK": False}

    # the clock rests from the start, or its last cycle lies within the prelude's lead
    assert len([event for event in events if event[1] == "CK"]) == (2 if history.running else 0)
    if history.running:
        first = min(moment for moment, _, _, _ in events)
        assert close - first == pytest.approx(recipe.lead_in(slew, config.waveform()))
        assert start["D"] == stored


def test_latch_histories_and_a_refused_one():
    latch = characterise.family("cml_latch")
    waveform = config.waveform()
    assert latch.histories == (characterise.History(), characterise.History(running=True))
    assert latch.prelude(characterise.History(), True, 1e-9, 0.02e-9, waveform) == ({"D": True, "CK": True}, [], True)

    # running: the latch closes two rests before its closing edge and opens one rest before it
    close, slew = 5e-9, 0.02e-9
    levels, events, stored = latch.prelude(characterise.History(running=True), False, close, slew, waveform)
    rest = characterise.quiet_phase(waveform, slew, characterise.RUNNING_REST_NS * 1e-9)
    assert (levels, stored) == ({"D": False, "CK": True}, False)
    assert events == [(close - 2 * rest, "CK", False, slew), (close - rest, "CK", True, slew)]
    with pytest.raises(CharacteriseError, match="no constraint history opposite rested"):
        latch.prelude(characterise.History(opposite=True), True, 1e-9, 0.02e-9, waveform)


def test_flip_flop_histories_are_every_stored_bit_and_clock():
    labels = [history.label for history in characterise.family(FLIP_FLOP).histories]
    assert labels == ["same rested", "opposite rested", "same running", "opposite running"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_in_either_order(order):
    found = dict(list({"same rested": -0.0958, "opposite rested": -0.0676}.items())[::order])
    assert characterise.worst(found) == (-0.0676, "opposite rested")
    found = dict(list({"same rested": 0.0978, "opposite rested": 0.0706}.items())[::order])
    assert characterise.worst(found) == (0.0978, "same rested")


def test_worst_just_apart():
    step = characterise.RESOLUTION_NS / 10
    assert characterise.worst({"a": 0.05, "b": 0.05 + step}) == (0.05 + step, "b")
    assert characterise.worst({"a": 0.05 + step, "b": 0.05}) == (0.05 + step, "a")


@pytest.mark.parametrize("found, message", [
    ({}, "no history"),
    ({"a": 0.05, "b": math.nan}, "history b is nan"),
    ({"a": math.inf}, "history a is inf"),
    ({"a": "0.05"}, "history a is 0.05"),
])
def test_worst_refuses_garbled_values(found, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.worst(found)


def table_part(kind, rises, slew, value, label="same running", pin="D"):
    return {"pin": pin, "kind": kind, "data_rises": rises, "slews_ns": [slew], "values_ns": [value], "worst": label,
            "searched": {label: value}, "checked": []}


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_table_orders_its_slews(order):
    parts = [table_part("hold", False, slew, value, label) for slew, value, label in
             [(0.4, -0.0447, "opposite rested"), (0.02, -0.0596, "opposite running"), (0.12, -0.0585, "same rested")]]
    entry = characterise.constraint_table(parts[::order], [0.02, 0.12, 0.4])
    assert entry["slews_ns"] == [0.02, 0.12, 0.4]
    assert entry["values_ns"] == [-0.0596, -0.0585, -0.0447]
    assert entry["worst"] == ["opposite running", "same rested", "opposite rested"]
    assert (entry["kind"], entry["data_rises"]) == ("hold", False)


@pytest.mark.parametrize("parts, message", [
    ([], "no search"),
    ([table_part("setup", True, 0.02, 0.07), table_part("setup", True, 0.4, 0.05)], r"at slews \[0.02, 0.4\] ns"),
    ([table_part("setup", True, slew, 0.07) for slew in (0.02, 0.12, 0.4, 0.22)], "not \\[0.02, 0.12, 0.4\\]"),
    ([table_part("setup", True, slew, 0.07) for slew in (0.02, 0.12, 0.12, 0.4)], "two setup searches at slew 0.12"),
    ([dict(table_part("setup", True, 0.02, 0.07), values_ns=[0.07, 0.06])], "not one value"),
    ([{key: value for key, value in table_part("setup", True, 0.02, 0.07).items() if key != "worst"}],
     "not one value at one slew in its worst history"),
])
def test_constraint_table_refuses_garbled_searches(parts, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.constraint_table(parts, [0.02, 0.12, 0.4])


def test_flip_flop_assembly_lacking_a_constraint_search_fails():
    recipe = characterise.family(FLIP_FLOP)
    run = synthetic_run(0.02, [0.001], related="CK")
    run["quiet"] = quiet_steps(recipe, 0.016, 0.010)
    constraints = [table_part(kind, rises, 0.02, 0.05)
                   for kind in ("setup", "hold") for rises in (True, False) if (kind, rises) != ("hold", False)]
    with pytest.raises(CharacteriseError, match="no hold search of D with the data falling"):
        characterise.assemble(FLIP_FLOP, TYPICAL, recipe, [], [run], constraints, {}, {"VBN": 0.25e-12})


# constraint searches against a cell of known boundaries

class KnownCell:
    """Stands in for constraint_run: a trial works where its offset reaches the boundary of its kind,
    data edge, history and slew."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.decks = []
        self.steps = {}
        self.sessions = set()

    def boundary(self, trial):
        return self.boundaries(trial.kind, trial.data_rises, trial.history.label, trial.slew)

    def __call__(self, ctx, trials, folder, timing=None, sessions=None, step=None, running_ns=None):
        assert len({trial.data_rises for trial in trials}) == 1
        if timing is not None:
            own = characterise.constraint_timing(ctx, trials)
            assert timing[0] >= own[0] and timing[1] >= own[1]
        self.decks.append(list(trials))
        step = self.steps.setdefault(Path(folder).parent, {"trials": [], "timings": set()})
        step["trials"] += trials
        step["timings"].add(timing)
        self.sessions.add(id(sessions))
        return [trial.offset >= self.boundary(trial) for trial in trials]

    def trials(self):
        return [trial for deck in self.decks for trial in deck]


def flip_flop_boundaries(kind, rises, label, slew):
    """Constraints (s) shaped as the extracted cml_dff's at typ: the worst setup in same running, the
    worst hold in opposite rested, both shrinking with the slew."""
    base = {"setup": 0.0700, "hold": -0.0590}[kind] - 0.04 * (slew * 1e9 - 0.02) + (0 if rises else 0.0012)
    lower = {"setup": {"same running": 0.0, "same rested": 0.0021, "opposite running": 0.0071,
                       "opposite rested": 0.009},
             "hold": {"opposite rested": 0.0, "opposite running": 0.0019, "same running": 0.0091,
                      "same rested": 0.0066}}[kind][label]
    return (base - lower) * 1e-9


@pytest.fixture
def known_context(tmp_path):
    return characterise.Context(cell=FLIP_FLOP, corner=None, setup=None, netlist=None, includes=[],
                                waveform=config.waveform(), folder=tmp_path, swing=0.3, fixture_nodes={})


def check_entries(entries, cell, slew):
    recipe = characterise.family(FLIP_FLOP)
    resolution = characterise.RESOLUTION_NS * 1e-9
    assert sorted((entry["kind"], entry["data_rises"]) for entry in entries) == sorted(characterise.CONSTRAINT_KEYS)
    for entry in entries:
        value = entry["values_ns"][0] * 1e-9
        found = {history.label: cell.boundaries(entry["kind"], entry["data_rises"], history.label, slew)
                 for history in recipe.histories_of(entry["kind"])}
        # every history works at the value, and the worst fails just short of it
        assert max(found.values()) <= value < max(found.values()) + resolution, entry
        assert entry["worst"] == max(found, key=found.get)
        assert entry["slews_ns"] == [round(slew * 1e9, 6)]
        assert sorted(entry["checked"] + list(entry["searched"])) == sorted(found)


def falling_steps():
    return math.ceil(math.log2(2 * characterise.SEED_NS / characterise.RESOLUTION_NS))


def test_search_at_the_middle_slew_takes_the_worst_history(known_context, monkeypatch):
    cell = KnownCell(flip_flop_boundaries)
    monkeypatch.setattr(characterise, "constraint_run", cell)
    entries = characterise.constraint_search(known_context, 0.12e-9)
    check_entries(entries, cell, 0.12e-9)

    # the recipe's first histories were the worst, so each other history was tried once, at the result:
    # three for setup and the other one with the stored bit opposite for hold. Each falling edge halves
    # a bracket of twice SEED_NS down to the resolution
    assert all(len(entry["searched"]) == 1 for entry in entries)
    assert len(cell.trials()) == 2 * 7 + 2 * falling_steps() + 2 * 3 + 2 * 1


@pytest.mark.parametrize("order", [1, -1])
def test_search_climbs_to_a_worse_history_in_either_order(known_context, monkeypatch, order):
    # two other histories are worse than the first for setup with the data rising, by 5 and 3 ps
    def boundaries(kind, rises, label, slew):
        worse = dict(zip(["opposite running", "same rested"][::order], [5e-12, 3e-12]))
        if (kind, rises) == ("setup", True) and label in worse:
            return flip_flop_boundaries(kind, rises, "same running", slew) + worse[label]
        return flip_flop_boundaries(kind, rises, label, slew)

    cell = KnownCell(boundaries)
    monkeypatch.setattr(characterise, "constraint_run", cell)
    entries = characterise.constraint_search(known_context, 0.12e-9)
    check_entries(entries, cell, 0.12e-9)
    (entry,) = [entry for entry in entries if (entry["kind"], entry["data_rises"]) == ("setup", True)]
    assert entry["worst"] == ["opposite running", "same rested"][::order][0]
    assert sorted(entry["searched"]) == ["opposite running", "same rested", "same running"]


@pytest.mark.parametrize("slew", [0.02e-9, 0.4e-9])
def test_search_from_seeds_at_the_middle_slew(known_context, monkeypatch, slew):
    cell = KnownCell(flip_flop_boundaries)
    monkeypatch.setattr(characterise, "constraint_run", cell)
    seeds = {characterise.search_key(entry): entry for entry in characterise.constraint_search(known_context, 0.12e-9)}
    cell.decks.clear()
    check_entries(characterise.constraint_search(known_context, slew, seeds), cell, slew)
    assert len(cell.trials()) < 2 * 7 + 2 * falling_steps() + 2 * 3 + 2 * 1


def test_search_from_a_seed_just_past_its_bracket(known_context, monkeypatch):
    slew = 0.4e-9
    cell = KnownCell(flip_flop_boundaries)
    monkeypatch.setattr(characterise, "constraint_run", cell)
    moved = characterise.edge_length(config.waveform(), slew) - characterise.edge_length(config.waveform(), 0.12e-9)
    half = characterise.SEED_NS * 1e-9 + characterise.SEED_EDGE * moved
    seeds = {}
    for kind, rises in characterise.CONSTRAINT_KEYS:
        history = characterise.family(FLIP_FLOP).first_history(kind).label
        value = flip_flop_boundaries(kind, rises, history, slew) + half * (1.01 if kind == "setup" else -1.01)
        seeds[("D", kind, rises)] = table_part(kind, rises, 0.12, value * 1e9, history)
    check_entries(characterise.constraint_search(known_context, slew, seeds), cell, slew)

    # each rising search tried the end that its boundary lies past, and moved its bracket once
    tried = [trial.offset for trial in cell.trials() if trial.data_rises]
    for kind in ("setup", "hold"):
        value = seeds[("D", kind, True)]["values_ns"][0] * 1e-9
        assert value + (-half if kind == "setup" else half) in tried


@pytest.mark.parametrize("change, message", [
    (lambda seeds: seeds.pop(("D", "hold", False)), "no seed for the hold search of D with the data falling"),
    (lambda seeds: seeds[("D", "setup", True)].update(values_ns=[0.07, 0.06]), "is not one value at one slew"),
    (lambda seeds: seeds[("D", "setup", True)].pop("worst"), "is not one value at one slew"),
    (lambda seeds: seeds[("D", "setup", True)].update(values_ns=[math.nan]), "seed is nan"),
    (lambda seeds: seeds[("D", "setup", True)].update(worst="quiet"), "no setup history quiet"),
    (lambda seeds: seeds[("D", "hold", False)].update(worst="same rested"), "no hold history same rested"),
])
def test_search_refuses_garbled_seeds(known_context, monkeypatch, change, message):
    cell = KnownCell(flip_flop_boundaries)
    monkeypatch.setattr(characterise, "constraint_run", cell)
    recipe = characterise.family(FLIP_FLOP)
    seeds = {("D",) + key: table_part(key[0], key[1], 0.12, 0.05, recipe.first_history(key[0]).label)
             for key in characterise.CONSTRAINT_KEYS}
    change(seeds)
    with pytest.raises(CharacteriseError, match=message):
        characterise.constraint_search(known_context, 0.4e-9, seeds)
    assert not cell.decks


def test_flip_flop_hold_is_the_worst_of_the_opposite_histories():
    recipe = characterise.family(FLIP_FLOP)
    assert recipe.histories_of("setup") == recipe.histories
    assert [history.label for history in recipe.histories_of("hold")] == ["opposite rested", "opposite running"]
    for kind in ("setup", "hold"):
        assert recipe.first_history(kind) in recipe.histories_of(kind)
    latch = characterise.family("cml_latch")
    assert latch.histories_of("hold") == latch.histories_of("setup") == latch.histories


def test_constraint_deck_refuses_both_data_edges(known_context):
    search = characterise.ConstraintSearch(known_context, 0.12e-9)
    history = characterise.History()
    with pytest.raises(CharacteriseError, match="one sense of data edge"):
        search.run([characterise.Trial("setup", True, 0.12e-9, 0.05e-9, history),
                    characterise.Trial("setup", False, 0.12e-9, 0.05e-9, history)])


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_timing_takes_the_farthest_trial_in_either_order(known_context, order):
    rested, running = characterise.History(), characterise.History(running=True)
    near, far = (characterise.Trial("hold", True, 0.12e-9, offset, rested) for offset in (0.01e-9, -0.09e-9))
    assert characterise.constraint_timing(known_context, [near, far][::order]) == \
        characterise.constraint_timing(known_context, [far])
    timing = {trial: characterise.constraint_timing(known_context, [trial]) for trial in (near, far)}
    assert timing[far][0] > timing[near][0]

    # a running copy's lead-in is longer than any reach, and the farthest trial still sets the end
    lead = characterise.Trial("setup", True, 0.12e-9, 0.01e-9, running)
    close, stop = characterise.constraint_timing(known_context, [lead, far][::order])
    assert close == characterise.constraint_timing(known_context, [lead])[0]
    assert stop > characterise.constraint_timing(known_context, [lead])[1]


def test_constraint_timing_of_no_trial_fails(known_context):
    with pytest.raises(CharacteriseError, match="no trial"):
        characterise.constraint_timing(known_context, [])


@pytest.mark.parametrize("short", [(1e-15, 0.0), (0.0, 1e-15)])
def test_constraint_run_refuses_a_timing_just_short_of_its_trial(known_context, tmp_path, short):
    trial = characterise.Trial("setup", True, 0.12e-9, 0.05e-9, characterise.History(running=True))
    close, stop = characterise.constraint_timing(known_context, [trial])
    with pytest.raises(CharacteriseError, match="cannot hold"):
        characterise.constraint_run(known_context, [trial], tmp_path, (close - short[0], stop - short[1]))


def test_searches_of_every_slew_share_one_set_of_kept_circuits(known_context, monkeypatch):
    cell = KnownCell(flip_flop_boundaries)
    monkeypatch.setattr(characterise, "constraint_run", cell)
    entries = characterise.constraint_searches(known_context)
    assert len(cell.sessions) == 1 and cell.sessions != {id(None)}
    assert all(len(deck) == 1 for deck in cell.decks)

    # the middle slew goes first, and the others start from its results
    order = list(dict.fromkeys(deck[0].slew for deck in cell.decks))
    assert order == pytest.approx([0.12e-9, 0.02e-9, 0.4e-9])
    for slew in order:
        check_entries([entry for entry in entries if entry["slews_ns"] == [round(slew * 1e9, 6)]], cell, slew)


# merged netlist

def test_merged_netlist_runs_identical_lines_once(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join([
        "* cell", ".subckt cell A B VSS",
        "X0 A B VSS VSS sg13_lv_nmos w=2u l=0.13u",
        "X1 A B VSS VSS sg13_lv_nmos w=2u l=0.13u",
        "X2 B A VSS VSS sg13_lv_nmos w=2u l=0.13u",
        "X3 A B VSS VSS sg13_lv_nmos w=2u l=0.13u",
        "X4 A B VSS VSS sg13_lv_nmos w=2u l=0.13u m=2",
        "X5 A B VSS VSS sg13_lv_nmos w=2u l=0.13u m=2",
        "X6 A B VSS VSS sg13_lv_nmos w=1u",
        "+ l=0.13u",
        "X7 A B VSS VSS sg13_lv_nmos w=1u",
        "+ l=0.13u",
        "C0 A B 1e-15", "C1 A B 1e-15", ".ends", ""]))
    merged = characterise.merged_netlist(source, tmp_path / "out" / "cell.spice").read_text().splitlines()
    assert merged == ["* cell", ".subckt cell A B VSS",
                      "X0 A B VSS VSS sg13_lv_nmos w=2u l=0.13u m=3",
                      "X2 B A VSS VSS sg13_lv_nmos w=2u l=0.13u",
                      "X4 A B VSS VSS sg13_lv_nmos w=2u l=0.13u m=2",
                      "X5 A B VSS VSS sg13_lv_nmos w=2u l=0.13u m=2",
                      "X6 A B VSS VSS sg13_lv_nmos w=1u", "+ l=0.13u",
                      "X7 A B VSS VSS sg13_lv_nmos w=1u", "+ l=0.13u",
                      "C0 A B 1e-15", "C1 A B 1e-15", ".ends"]


def device_count(lines):
    count = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            multiplier = [int(word[2:]) for word in words if word.startswith("m=")]
            count += multiplier[0] if multiplier else 1
    return count


def test_merged_netlist_keeps_every_extracted_finger(tmp_path):
    source = built(BUILD / "extracted" / f"{FLIP_FLOP}.spice")
    merged = characterise.merged_netlist(source, tmp_path / f"{FLIP_FLOP}.spice")
    check_netlist(merged, FLIP_FLOP, PORTS)
    lines = merged.read_text().splitlines()
    assert device_count(lines) == device_count(source.read_text().splitlines())
    assert len([line for line in lines if line[:1] in "xX"]) < 0.6 * device_count(lines)


def test_merged_netlist_runs_as_the_extracted_one(tmp_path):
    recipe = characterise.family(FLIP_FLOP)
    source = built(BUILD / "extracted" / f"{FLIP_FLOP}.spice")

    # both start from gmin stepping, which spares the extracted netlist an operating point run of its own
    def one(name, netlist):
        ctx = characterise.context(FLIP_FLOP, TYPICAL, tmp_path / name, netlist)
        deck = ctx.deck(f"{FLIP_FLOP} {name}")
        deck.points = None
        instance = deck.add("c0", recipe.start(False), [(0.1e-9, "D", True, 0.02e-9), (0.4e-9, "CK", True, 0.02e-9)],
                            {pin: 0.001e-12 for pin in recipe.outputs}, ctx.guesses(False))
        # a 2 ps largest step, so that the two runs' own time steps do not set them apart
        waves = deck.run(tmp_path / name / "run", 2e-9, 2e-12)
        difference = waves.differential(instance, "Q")
        return {"flip": measure.crossing(waves.time, difference, 0.0, True, 0.4e-9, 2e-9),
                "power": waves.supply_power(instance)[-1], "difference": difference[-1]}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(one, ("extracted", "merged"),
                              (source, characterise.merged_netlist(source, tmp_path / "m.spice"))))

    # at 50 ps steps the flip times differ by 0.25 ps, and at 2 ps by about 1 fs
    extracted, merged = found
    assert merged["flip"] == pytest.approx(extracted["flip"], abs=0.02e-12)
    assert merged["power"] == pytest.approx(extracted["power"], rel=1e-6)
    assert merged["difference"] == pytest.approx(extracted["difference"], abs=1e-5)
    assert extracted["difference"] > 0.2


def test_merged_netlist_turns_fingers_and_takes_mean_junctions(tmp_path):
    """A finger that lies the other way gives its source junction to the drain; a finger of another
    width, and a line whose junction is not a number, stay apart."""
    source = tmp_path / "cell.spice"
    source.write_text("\n".join([
        ".subckt cell A G S VSS",
        "X0 A G S VSS sg13_lv_nmos ad=1p as=2p pd=3u ps=4u w=1u l=0.13u",
        "X1 S G A VSS sg13_lv_nmos ad=5p as=6p pd=7u ps=8u w=1u l=0.13u",
        "X2 A G S VSS sg13_lv_nmos ad=1p as=2p pd=3u ps=4u w=2u l=0.13u",
        "X3 A G S VSS sg13_lv_nmos ad=x as=2p pd=3u ps=4u w=1u l=0.13u",
        ".ends", ""]))
    merged = characterise.merged_netlist(source, tmp_path / "out.spice").read_text().splitlines()
    assert merged == [".subckt cell A G S VSS",
                      "X0 A G S VSS sg13_lv_nmos ad=3.5e-12 as=3.5e-12 pd=5.5e-06 ps=5.5e-06 w=1u l=0.13u m=2",
                      "X2 A G S VSS sg13_lv_nmos ad=1p as=2p pd=3u ps=4u w=2u l=0.13u",
                      "X3 A G S VSS sg13_lv_nmos ad=x as=2p pd=3u ps=4u w=1u l=0.13u",
                      ".ends"]


@pytest.mark.parametrize("text, value", [("0.3705p", 0.3705e-12), ("2.33u", 2.33e-6), ("1e-15", 1e-15),
                                         ("4meg", 4e6), ("2m", 2e-3), ("x", None), ("", None)])
def test_spice_number(text, value):
    found = characterise.spice_number(text)
    assert found == (None if value is None else pytest.approx(value))


def test_merged_netlist_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        characterise.merged_netlist(tmp_path / "absent.spice", tmp_path / "out.spice")


# work of each job

def test_jobs_count_the_ngspice_work_they_make():
    def job(runs, seconds):
        with ngspice.WORK_LOCK:
            ngspice.WORK["runs"] += runs
            ngspice.WORK["seconds"] += seconds
        return runs

    ledger = []
    results = characterise.Jobs(None, ledger).run([(job, (2, 3.5)), (job, (1, 0.25))])
    assert results == [2, 1]
    assert ledger == [("job", 2, pytest.approx(3.5)), ("job", 1, pytest.approx(0.25))]


# flip-flop runs on the schematic netlist

@pytest.fixture(scope="module")
def flip_flop_context(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flip_flop")
    return characterise.context(FLIP_FLOP, TYPICAL, folder / "runs", schematic.write(FLIP_FLOP, folder))


def own_clock_deck(ctx, slew, load, folder):
    """One flip-flop: D rises, CK rises 1 ns after the D edge ends, CK falls, D falls, CK rises again."""
    vdd = ctx.corner.vdd
    shape = measure.scaled_waveform(config.waveform(), slew)
    length = shape[-1][0] - shape[0][0]

    def source(low, high, starts, high_first):
        points, level = [(0.0, high if high_first else low)], high_first
        for start in starts:
            first, last = (high, low) if level else (low, high)
            points += [(start + offset - shape[0][0], first + share * (last - first)) for offset, share in shape]
            level = not level
        return " ".join(f"{moment:.6e} {value:.6f}" for moment, value in points)

    data_starts = [0.3e-9, 0.3e-9 + 2 * length + 5e-9]
    clock_starts = [0.3e-9 + length + 1e-9, 0.3e-9 + 2 * length + 2e-9, data_starts[1] + length + 1e-9]
    stop = clock_starts[2] + length + 3e-9
    spec = cml_spec.load()
    shift, swing = spec.level_shift_mv["LC"] / 1000, spec.target_swing_mv / 1000
    data_low, data_high, clock_low, clock_high = vdd - swing, vdd, vdd - shift - swing, vdd - shift
    lines = ["* cml_dff clock to output, own deck"] + ngspice.header(ctx.corner)
    lines += [f".include {path.resolve()}" for path in ctx.includes + [ctx.netlist]]
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", "xbias vdd vbn vss replica_bias",
              f"vd d 0 pwl({source(data_low, data_high, data_starts, False)})",
              f"vdn dn 0 pwl({source(data_low, data_high, data_starts, True)})",
              f"vck ck 0 pwl({source(clock_low, clock_high, clock_starts, False)})",
              f"vckn ckn 0 pwl({source(clock_low, clock_high, clock_starts, True)})",
              "x1 d dn ck ckn q qn vbn vdd vss cml_dff", f"cq q 0 {load}", f"cqn qn 0 {load}",
              f".nodeset v(q)={vdd - 0.3} v(qn)={vdd}", ".option method=gear reltol=1e-4", ".control",
              "set wr_singlescale", "set numdgt=15", f"tran 0.5p {stop} 0 5p", "wrdata wave.txt v(ck) v(q)",
              "quit", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder)
    table = np.loadtxt(folder / "wave.txt")
    time, clock, output = table[:, 0], table[:, 1], table[:, 2]
    delays = {}
    for start in (clock_starts[0], clock_starts[2]):
        inside = (time >= start) & (time <= start + length + 2.5e-9)
        edge = inside & (time <= start + length)
        moment_in = np.interp((clock_low + clock_high) / 2, clock[edge], time[edge])
        values, moments = output[inside], time[inside]
        middle = (values[0] + values[-1]) / 2
        index = np.nonzero(np.diff(np.sign(values - middle)))[0][0]
        share = (middle - values[index]) / (values[index + 1] - values[index])
        moment_out = moments[index] + share * (moments[index + 1] - moments[index])
        delays["rise" if values[-1] > values[0] else "fall"] = moment_out - moment_in
    return delays


@pytest.fixture(scope="module")
def flip_flop_clock_runs(flip_flop_context, tmp_path_factory):
    """The clock arc run at 120 ps and 16 fF, and the own deck of the same edge, run at once."""
    folder = tmp_path_factory.mktemp("own")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        run = pool.submit(characterise.clock_arc_run, flip_flop_context, 0.12e-9, [0.016e-12])
        own = pool.submit(own_clock_deck, flip_flop_context, 0.12e-9, 0.016e-12, folder)
        return run.result(), own.result()


@pytest.fixture(scope="module")
def flip_flop_clock_run(flip_flop_clock_runs):
    return flip_flop_clock_runs[0]


def test_flip_flop_clock_arc_against_own_deck(flip_flop_clock_runs):
    run, own = flip_flop_clock_runs
    found = schematic_delays(run)

    # the own deck holds the data for 1 ns, not 2, before the clock; that moves the delay by about 1%
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx(own[edge], rel=0.05, abs=2e-12), (edge, found, own)
    # a swapped rise and fall would miss the 5% match above by twice its width or more
    assert found["fall"] / found["rise"] > 1.1


def test_flip_flop_quiet_clock_energy_against_edges_far_apart(flip_flop_context, flip_flop_clock_run, tmp_path):
    ctx = flip_flop_context
    slew = 0.12e-9
    recipe = characterise.family(FLIP_FLOP)
    lead, _ = characterise.duration(ctx.waveform, slew)
    length = characterise.quiet_phase(ctx.waveform, slew, characterise.CLOSED_NS * 1e-9)

    # one copy whose clock falls 30 ns after it rises, when the supply current has long settled, against
    # a copy at rest
    rise, fall = 0.5e-9, 30.5e-9
    deck = ctx.deck("cml_dff clock edges far apart")
    loads = {pin: 0.016e-12 for pin in recipe.outputs}
    instance = deck.add("far", recipe.start(False), [(rise, "CK", True, slew), (fall, "CK", False, slew)], loads,
                        ctx.guesses(False))
    rest = deck.add("rest", recipe.start(False), [], loads, ctx.guesses(False))
    waves = deck.run(tmp_path / "far", fall + length + 0.5e-9, characterise.LARGEST_STEP)
    power = waves.supply_power(instance) - waves.supply_power(rest)
    far = sum(measure.integral(waves.time, power, moment + lead - 0.05e-9, moment + length + lead - 0.05e-9)
              for moment in (rise, fall))

    # the decks differ in their time steps, and reltol of the 240 uW static power over two windows
    # is some 0.6 fJ
    quiet = flip_flop_clock_run["quiet"]
    found = quiet["open_quiet"]["energy"] + quiet["close_quiet"]["energy"]
    assert found == pytest.approx(far, rel=0.15), (found, far)


def built_constraints(cell, slew):
    """Each characterised constraint of a cell at typ and one slew: its search key, value and worst history."""
    result = json.loads(built(BUILD / "char" / cell / f"{TYPICAL}.json").read_text())
    recipe = characterise.family(cell)
    found = []
    for entry in result["constraints"]:
        index = entry["slews_ns"].index(round(slew * 1e9, 6))
        found.append((characterise.search_key(entry), entry["values_ns"][index] * 1e-9,
                      characterise.history_named(recipe, entry["worst"][index])))
    assert len(found) == len(characterise.constraint_keys(recipe))
    return found


def just_past_each_limit(cell, netlist, folder, entries, slew):
    """Verdicts at each constraint and one resolution step past it, in decks as the search makes them.

    The two senses of data edge run at once, each in a context of its own: an operating point that
    both need would otherwise be run twice in one folder, which is named by the process alone."""
    step = characterise.RESOLUTION_NS * 1e-9

    def sense(rises):
        ctx = characterise.context(cell, TYPICAL, folder / ("rising" if rises else "falling"), netlist)
        search = characterise.ConstraintSearch(ctx, slew)
        chosen = [(key, value, history) for key, value, history in entries if key[2] == rises]
        trials = []
        for key, value, history in chosen:
            trials += [search.trial(key, value, history), search.trial(key, value - step, history)]
        verdicts = search.run(trials)
        return {key: (verdicts[2 * index], verdicts[2 * index + 1]) for index, (key, _, _) in enumerate(chosen)}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rising, falling = pool.map(sense, (True, False))
    return {**rising, **falling}


# the library's constraints at the middle slew, on the netlist that characterisation ran

def test_flip_flop_constraints_just_past_each_limit(merged, tmp_path):
    slew = 0.12e-9
    entries = built_constraints(FLIP_FLOP, slew)
    found = just_past_each_limit(FLIP_FLOP, merged(FLIP_FLOP), tmp_path, entries, slew)
    assert found == {key: (True, False) for key, _, _ in entries}, entries

    # the master closes on the clock edge at its clock pairs, which the cell's own buffer delays from
    # the CK pin, so data may arrive a little after the pin's edge and must stay about until it; a
    # slave that holds the new data glitches while the master is still on its way there
    for (_, kind, _), value, _ in entries:
        assert (-0.1e-9 < value < 0.3e-9) if kind == "setup" else (-0.15e-9 < value < 0.1e-9), (kind, value)


def built_trials(cell, slew, step):
    """Each built constraint at slew and one step past it, in its worst history, as search trials."""
    trials = []
    for (pin, kind, rises), value, history in built_constraints(cell, slew):
        trials += [characterise.Trial(kind, rises, slew, value, history, pin),
                   characterise.Trial(kind, rises, slew, value - step, history, pin)]
    return trials


@pytest.mark.parametrize("cell", ["cml_dff", "cml_dffand"])
def test_constraint_trials_alone_in_kept_circuits(cell, merged, tmp_path):
    slew, step = 0.12e-9, characterise.RESOLUTION_NS * 1e-9
    ctx = characterise.context(cell, TYPICAL, tmp_path / "context", merged(cell))
    trials = built_trials(cell, slew, step)

    # each trial alone in a kept circuit, with the timing of the deck of them all, as a search runs it
    timing = characterise.constraint_timing(ctx, trials)
    with ngspice.Sessions() as sessions:
        alone = [characterise.constraint_run(ctx, [trial], tmp_path / f"alone{index}", timing, sessions)
                 for index, trial in enumerate(trials)]
        assert len(sessions.kept) == len({(trial.pin, trial.data_rises, trial.history) for trial in trials})
    assert alone == [[True], [False]] * (len(trials) // 2)

    # the trial just past its limit ran second in its kept circuit, and gives the waveforms of a deck
    # of its own run alone to the last digit
    characterise.constraint_run(ctx, [trials[1]], tmp_path / "fresh", timing)
    kept, fresh = (np.loadtxt(tmp_path / name / "wave.txt") for name in ("alone1", "fresh"))
    assert np.array_equal(kept, fresh)


@pytest.mark.parametrize("cell", ["cml_dff", "cml_dffand"])
def test_hold_in_equal_histories_works_short_of_the_table(cell, merged, tmp_path):
    """Hold is searched only where the stored bit is opposite the old data; with the bit equal it
    works two steps short of the table's value."""
    slew, step = 0.12e-9, characterise.RESOLUTION_NS * 1e-9
    recipe = characterise.family(cell)
    ctx = characterise.context(cell, TYPICAL, tmp_path / "context", merged(cell))
    same = [characterise.Trial("hold", rises, slew, value - 2 * step, history, pin)
            for (pin, kind, rises), value, _ in built_constraints(cell, slew) if kind == "hold"
            for history in recipe.histories if not history.opposite]
    assert same
    assert characterise.constraint_run(ctx, same, tmp_path / "same") == [True] * len(same)


def test_flip_flop_other_loads_stop_with_the_last_capture(flip_flop_context, flip_flop_clock_run):
    ctx = flip_flop_context
    slew, loads = 0.12e-9, [0.001e-12, 0.016e-12]
    run = characterise.clock_arc_run(ctx, slew, loads)
    assert [row["load_pf"] for row in run["rows"]] == [0.001, 0.016]

    # the deck of the other loads ends with the falling capture's window, before the held data edges
    folder = ctx.folder / f"clock_{slew * 1e12:g}ps_loads"
    deck = (folder / "run.sp").read_text()
    end = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    full = float(re.search(r"^tran \S+ (\S+)", (folder.parent / f"clock_{slew * 1e12:g}ps" / "run.sp").read_text(),
                           re.M).group(1))
    assert end < full
    assert "xl0 " not in deck and "xl1 " in deck
    for points in re.findall(r"^vd\S* \S+ 0 pwl\((.*)\)$", deck, re.M):
        assert float(points.split()[-2]) < end

    # the second load agrees, to within its time steps, with a run of that load alone through the whole plan
    own, alone = run["rows"][1]["edges"], flip_flop_clock_run["rows"][0]["edges"]
    for found, expected in zip(own, alone):
        for pin in ("Q", "Q_N"):
            assert found[pin]["delay"] == pytest.approx(expected[pin]["delay"], abs=0.5e-12)
            assert found[pin]["slew"] == pytest.approx(expected[pin]["slew"], abs=1.5e-12)


def test_arc_runs_of_every_point_share_their_kept_circuits(monkeypatch):
    monkeypatch.setattr(characterise, "context", lambda cell, corner, folder, netlist: "ctx")
    found = []

    def run(ctx, slew, loads, sessions):
        found.append((ctx, slew, loads, sessions))
        return {"slew_ns": slew}

    points = [(0.02e-9, [1e-15]), (0.4e-9, [1e-15, 2e-15])]
    runs = characterise.arc_runs(run, FLIP_FLOP, TYPICAL, Path("runs"), points, None)
    assert runs == [{"slew_ns": 0.02e-9, "cell": FLIP_FLOP}, {"slew_ns": 0.4e-9, "cell": FLIP_FLOP}]
    assert [entry[1:3] for entry in found] == points
    assert found[0][3] is found[1][3] and isinstance(found[0][3], ngspice.Sessions)


def test_flip_flop_static_states(flip_flop_context):
    static = characterise.static_run(flip_flop_context)
    assert set(static["swing_mv"]) == {"CK&D&IQ", "CK&!D&!IQ", "!CK&D&!IQ", "!CK&!D&IQ"}
    for when, swing in static["swing_mv"].items():
        assert 250 < swing < 350, when

    # two tails of I0 each and the clock buffer's of its share of I0, and the power of one fixture,
    # whose own current is its reference of I0 and its copy of the clock buffer's
    vdd = flip_flop_context.corner.vdd
    i0 = cml_spec.load().i0_ua * 1e-6
    share = pairs.point().buffer_share
    for when, current in static["cell_current_ua"].items():
        assert current == pytest.approx((2 + share) * i0 * 1e6, rel=0.1), when
        fixture = static["leakage_nw"][when] * 1e-9 - current * 1e-6 * vdd
        assert fixture == pytest.approx((1 + share) * i0 * vdd, rel=0.05), when


@dataclass(frozen=True)
class WrongStart(characterise.FlipFlop):
    def states(self, slew):
        return {"!CK&D&!IQ": ({"D": True, "CK": False}, [], True)}


def test_flip_flop_state_other_than_its_name_fails(flip_flop_context, monkeypatch):
    monkeypatch.setitem(characterise.CELLS, FLIP_FLOP, WrongStart(name=FLIP_FLOP, data="D", clock="CK", output="Q"))
    with pytest.raises(CharacteriseError, match="wrong state for !CK&D&!IQ"):
        characterise.static_run(flip_flop_context)


# decks of flip-flops

def isolated_deck(copies):
    recipe = characterise.family(FLIP_FLOP)
    deck = characterise.IsolatedDeck("isolated", config.cell(FLIP_FLOP), cml_spec.load().corner(TYPICAL),
                                     Path("cml_dff.spice"), [], config.waveform(), recipe.inputs, recipe.outputs,
                                     {"vbn": 0.36, "xbias.rd": 0.87})
    for index in range(copies):
        deck.add(f"c{index}", recipe.start(index % 2 == 1), guesses={"Q": 0.9, "Q_N": 1.2})
    return deck


def deck_lines(deck, start):
    return [line for line in deck.render(1e-9, 20e-12).splitlines() if line.startswith(start)]


def test_isolated_deck_gives_each_copy_its_own_fixture():
    deck = isolated_deck(2)
    assert deck_lines(deck, "Xbias") == ["Xbias_c0 fix vbn_c0 vss replica_bias", "Xbias_c1 fix vbn_c1 vss replica_bias"]
    assert [line.split()[7:] for line in deck_lines(deck, "xc")] == [["vbn_c0", "vdd_c0", "vss", "cml_dff"],
                                                                     ["vbn_c1", "vdd_c1", "vss", "cml_dff"]]
    (nodeset,) = deck_lines(deck, ".nodeset")
    assert nodeset.split()[1:] == ["v(vbn_c0)=0.36", "v(vbn_c1)=0.36", "v(xbias_c0.rd)=0.87", "v(xbias_c1.rd)=0.87"]
    assert deck.fixture_share() == 0.5


def test_isolated_deck_holds_the_outputs_at_their_guesses():
    (held,) = deck_lines(isolated_deck(2), ".ic")
    assert held == ".ic v(q_c0)=0.9 v(q_n_c0)=1.2 v(q_c1)=0.9 v(q_n_c1)=1.2"
    (nodeset,) = deck_lines(isolated_deck(2), ".nodeset")
    assert "q_c0" not in nodeset


def test_isolated_deck_of_one_copy_keeps_the_fixture():
    deck = isolated_deck(1)
    assert deck_lines(deck, "Xbias") == ["Xbias fix vbn vss replica_bias"]
    assert deck_lines(deck, "xc0")[0].split()[7] == "vbn"
    assert deck_lines(deck, ".nodeset") == [".nodeset v(vbn)=0.36 v(xbias.rd)=0.87"]
    assert deck.fixture_share() == 1.0
    assert not characterise.family("cml_latch").isolated


def test_isolated_deck_without_its_nodeset_line_fails(monkeypatch):
    render = characterise.Deck.render
    monkeypatch.setattr(characterise.Deck, "render", lambda self, *arguments: "\n".join(
        line for line in render(self, *arguments).splitlines() if not line.startswith(".nodeset")))
    with pytest.raises(CharacteriseError, match="0 nodeset lines"):
        isolated_deck(2).render(1e-9, 20e-12)


def test_isolated_deck_without_a_copy_line_fails(monkeypatch):
    render = characterise.Deck.render
    monkeypatch.setattr(characterise.Deck, "render", lambda self, *arguments: "\n".join(
        line for line in render(self, *arguments).splitlines() if not line.startswith("xc1 ")))
    with pytest.raises(CharacteriseError, match="0 lines for copy c1"):
        isolated_deck(2).render(1e-9, 20e-12)


STATE = {"outputs": {"Q": 0.93, "Q_N": 1.17}, "inner": {"m": 0.74, "sam": 0.7397}}


def test_isolated_deck_holds_a_copy_at_its_stored_state():
    deck = isolated_deck(2)
    deck.instances[1].state = STATE
    deck.points = lambda initial, guesses: {"m": 0.5}
    (held, stored) = deck_lines(deck, ".ic")
    assert stored == ".ic v(q_c1)=0.93 v(q_n_c1)=1.17 v(xc1.m)=0.74 v(xc1.sam)=0.7397"
    assert held == ".ic v(q_c0)=0.9 v(q_n_c0)=1.2"
    # the copy held at its state takes no guess and no point of its own
    (nodeset,) = deck_lines(deck, ".nodeset")
    assert "v(xc0.m)=0.5" in nodeset.split() and not any("c1." in word or "q_c1" in word for word in nodeset.split()[1:]
                                                          if not word.startswith(("v(vbn", "v(xbias")))


def test_deck_holds_a_latch_copy_at_its_stored_state():
    recipe = characterise.family("cml_latch")
    deck = Deck("latch", config.cell("cml_latch"), cml_spec.load().corner(TYPICAL), Path("cml_latch.spice"), [],
                config.waveform(), recipe.inputs, recipe.outputs)
    deck.add("c0", recipe.start(True), guesses={"Q": 0.9, "Q_N": 1.2}, state=STATE)
    assert deck_lines(deck, ".ic") == [".ic v(q_c0)=0.93 v(q_n_c0)=1.17 v(xc0.m)=0.74 v(xc0.sam)=0.7397"]
    assert deck_lines(deck, ".nodeset") == []


@pytest.mark.parametrize("state", [{"outputs": {"Q": 0.9}, "inner": {"m": 0.7}}, {"outputs": STATE["outputs"]},
                                   {"outputs": STATE["outputs"], "inner": {}}])
def test_deck_refuses_a_stored_state_without_its_nodes(state):
    recipe = characterise.family(FLIP_FLOP)
    with pytest.raises(DeckError, match="stored state without its outputs and inner nodes"):
        isolated_deck(0).add("c0", recipe.start(True), state=state)


@pytest.mark.parametrize("cell", ["cml_latch", FLIP_FLOP])
def test_running_point_needs_room_for_the_last_edge(cell, monkeypatch):
    ctx = SimpleNamespace(cell=cell, waveform=config.waveform(), corner=SimpleNamespace(name=TYPICAL), netlist="x")
    slew = 0.02e-9
    rest = characterise.quiet_phase(ctx.waveform, slew, characterise.RUNNING_REST_NS * 1e-9)
    lead, tail = characterise.duration(ctx.waveform, slew)
    monkeypatch.setattr(characterise, "kept_point", lambda ctx, key, compute: key)
    assert characterise.running_point(ctx, {}, False, slew, rest - tail - 1e-15)
    assert characterise.running_point(ctx, {}, False, slew, -lead)
    for first in (rest - tail, -lead - 1e-15):
        with pytest.raises(CharacteriseError, match="leaves no room"):
            characterise.running_point(ctx, {}, False, slew, first)


def test_running_cycles_cover_the_lead_in():
    assert characterise.running_cycles(0.66e-9, 20.0) == 16
    assert characterise.running_cycles(1.0e-9, 20.0) == 10
    assert characterise.running_cycles(1.0e-9, 20.001) == 11
    assert characterise.running_cycles(30e-9, 20.0) == 1


# flip-flop with two data pins ANDed

AND_FLIP_FLOP = "cml_dffand"
AND_PORTS = ("A", "A_N", "B", "B_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VDD", "VSS")


def test_and_flip_flop_recipe():
    recipe = characterise.family(AND_FLIP_FLOP)
    assert isinstance(recipe, characterise.FlipFlop) and not recipe.data_arc and recipe.isolated
    assert recipe.data_pins == ("A", "B") and recipe.inputs == ("A", "B", "CK") and recipe.outputs == ("Q", "Q_N")
    assert recipe.next_state == "(A&B)"
    assert recipe.start(False) == {"A": False, "B": True, "CK": False}
    assert recipe.held("A") == {"B": True} and recipe.held("B") == {"A": True}
    assert characterise.family(FLIP_FLOP).held("D") == {}


@pytest.mark.parametrize("cell, pin, message", [
    (AND_FLIP_FLOP, None, "has data pins A B; a run must name one"),
    (AND_FLIP_FLOP, "D", "cml_dffand has no data pin D"),
    (FLIP_FLOP, "A", "cml_dff has no data pin A"),
])
def test_data_pin_refuses_a_pin_it_cannot_tell(cell, pin, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.family(cell).data_pin(pin)


def test_and_flip_flop_plan_captures_every_side_state_of_a_falling_output():
    recipe = characterise.family(AND_FLIP_FLOP)
    steps = walk(recipe)
    assert set(recipe.captures) <= set(steps)
    sides = []
    for name, (pin, high, (levels, stored), (_, after)) in steps.items():
        assert levels[pin] != high, name
        if name in recipe.captures:
            assert pin == recipe.clock and (stored, after) == (not recipe.captures[name], recipe.captures[name]), name
            if not recipe.captures[name]:
                sides.append((levels["A"], levels["B"]))
        else:
            assert after == stored, name
    # the tables take the slowest of the three states that let the output fall
    assert sorted(sides) == [(False, False), (False, True), (True, False)]


def test_and_flip_flop_input_energy_steps_keep_their_state():
    recipe = characterise.family(AND_FLIP_FLOP)
    steps = walk(recipe)
    pins = []
    for pin, rise, fall, when in recipe.energies():
        pins.append(pin)
        for name, sense in ((rise, True), (fall, False)):
            moved, high, before, after = steps[name]
            assert (moved, high) == (pin, sense), name
            assert holds(when, *before) and holds(when, *after), (name, when)
    assert sorted(pins) == ["A", "A", "B", "B", "CK"]


def test_and_flip_flop_quiet_clock_fits_the_next_state():
    recipe = characterise.family(AND_FLIP_FLOP)
    (when,) = [when for pin, _, _, when in recipe.energies() if pin == "CK"]
    for a in (False, True):
        for b in (False, True):
            for stored in (False, True):
                assert holds(when, {"A": a, "B": b, "CK": False}, stored) == (stored == (a and b)), (a, b, stored)


def test_and_flip_flop_static_states_end_where_their_names_say():
    recipe = characterise.family(AND_FLIP_FLOP)
    states = recipe.states(0.02e-9)
    assert len(states) == 6
    ends = set()
    for when, (levels, events, stored) in states.items():
        assert set(re.findall(r"[A-Z]+", when)) == {"A", "B", "CK", "IQ"}, when
        for _, pin, high, _ in sorted(events):
            assert levels[pin] != high, when
            levels, stored = after_edge(recipe, levels, stored, pin, high)
        assert holds(when, levels, stored), when
        ends.add((levels["A"], levels["B"]))
    assert ends == {(True, True), (False, True), (True, False), (False, False)}


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("history", characterise.family(AND_FLIP_FLOP).histories)
@pytest.mark.parametrize("old", [False, True])
def test_and_flip_flop_prelude_holds_the_other_pin_high(pin, history, old):
    recipe = characterise.family(AND_FLIP_FLOP)
    other = "B" if pin == "A" else "A"
    close, slew = 10e-9, 0.12e-9
    levels, events, stored = recipe.prelude(history, old, close, slew, config.waveform(), pin)
    assert stored == (old != history.opposite)
    assert levels[other] and all(event[1] != other for event in events)
    for moment, moved, high, _ in sorted(events):
        assert levels[moved] != high and moment < close
        levels, stored_after = after_edge(recipe, levels, stored, moved, high)
        assert stored_after == stored
    assert levels == {pin: old, other: True, "CK": False}


def test_and_flip_flop_prelude_needs_its_pin():
    recipe = characterise.family(AND_FLIP_FLOP)
    with pytest.raises(CharacteriseError, match="a run must name one"):
        recipe.prelude(characterise.History(), True, 1e-9, 0.02e-9, config.waveform())


# slowest side state

def side_state_run(first, second, slew=0.12):
    """One load of a clock run whose output falls twice, first and second ps after the clock."""
    edges = []
    for delay in (first, second):
        found = {"delay": delay * 1e-12, "slew": 2 * delay * 1e-12, "rising": False, "swing": 0.3}
        edges.append({"Q": found, "Q_N": dict(found, rising=True, delay=(delay - 20) * 1e-12), "energy": -delay * 1e-15,
                      "charge": {}, "step": 0.3})
    return {"slew_ns": slew, "related": "CK", "rows": [{"load_pf": 0.001, "edges": edges}]}


@pytest.mark.parametrize("first, second", [(244.76, 243.87), (243.87, 244.76)])
def test_tables_take_the_slowest_side_state_in_either_order(first, second):
    _, _, tables = characterise.tables_from([side_state_run(first, second)])
    point = (0.12, 0.001)
    fall = tables[("Q", "fall")]
    # the slew and energy of the slowest edge go with its delay
    assert (fall["delay"][point], fall["slew"][point], fall["energy"][point]) == pytest.approx(
        (0.24476, 0.48952, -244.76))
    assert tables[("Q_N", "rise")]["delay"][point] == pytest.approx(0.22476)


@pytest.mark.parametrize("first, second, taken", [(244.0, 244.001, 244.001), (244.001, 244.0, 244.001),
                                                  (244.0, 244.0, 244.0)])
def test_tables_slowest_side_state_just_apart(first, second, taken):
    _, _, tables = characterise.tables_from([side_state_run(first, second)])
    assert tables[("Q", "fall")]["delay"][(0.12, 0.001)] == pytest.approx(taken * 1e-3, rel=1e-9)
    assert tables[("Q", "fall")]["energy"][(0.12, 0.001)] == pytest.approx(-taken, rel=1e-9)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_tables_refuse_a_delay_that_is_not_finite(value):
    run = side_state_run(244.0, 243.0)
    run["rows"][0]["edges"][1]["Q"]["delay"] = value
    with pytest.raises(CharacteriseError, match=f"Q has a delay of {value}"):
        characterise.tables_from([run])


# constraints of two data pins

@pytest.mark.parametrize("parts, message", [
    ([table_part("setup", True, 0.02, 0.03, pin="A"), table_part("setup", True, 0.12, 0.03, pin="B")],
     r"setup searches of data pins \['A', 'B'\], not of one"),
    ([{key: value for key, value in table_part("hold", True, 0.02, 0.03).items() if key != "pin"}],
     r"hold searches of data pins \['None'\]"),
])
def test_constraint_table_refuses_searches_of_other_pins(parts, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.constraint_table(parts, [0.02, 0.12])


def and_quiet_steps(recipe):
    return {name: {"energy": 1e-15, "step": 0.3,
                   "charge": {pin: 0.3 * 0.02e-12, characterise.complement(pin): -0.3 * 0.02e-12}}
            for name, pin, _, _ in recipe.plan() if name not in recipe.captures}


def and_constraints(drop=None, pins=("A", "B")):
    return [table_part(kind, rises, slew, {"A": -0.05, "B": 0.03}.get(pin, 0.01) + slew / 10, pin=pin)
            for pin in pins for slew in (0.02, 0.12) for kind in ("setup", "hold") for rises in (True, False)
            if (pin, kind, rises) != drop]


def test_and_flip_flop_assembles_both_pins():
    recipe = characterise.family(AND_FLIP_FLOP)
    run = dict(side_state_run(244.0, 245.0, 0.02), quiet=and_quiet_steps(recipe))
    run["rows"][0]["edges"][0]["Q"]["rising"] = True
    run["rows"][0]["edges"][0]["Q_N"]["rising"] = False
    result = characterise.assemble(AND_FLIP_FLOP, TYPICAL, recipe, [], [run], and_constraints(), {},
                                   {"VBN": 0.9e-12})
    assert [(entry["pin"], entry["kind"], entry["data_rises"]) for entry in result["constraints"]] == [
        (pin, kind, rises) for pin in ("A", "B") for kind in ("setup", "hold") for rises in (True, False)]
    assert [entry["values_ns"] for entry in result["constraints"][:1] + result["constraints"][4:5]] == [
        pytest.approx([-0.048, -0.038]), pytest.approx([0.032, 0.042])]
    assert set(result["capacitance_pf"]) == {"A", "A_N", "B", "B_N", "CK", "CK_N", "VBN"}
    assert [(entry["pin"], entry["when"]) for entry in result["input_energy"]] == [
        ("A", "!CK&B"), ("B", "!CK&A"), ("CK", "(A&B&IQ)|(!A&!IQ)|(!B&!IQ)"), ("A", "CK"), ("B", "CK")]


@pytest.mark.parametrize("constraints, message", [
    (and_constraints(drop=("B", "hold", False)), "no hold search of B with the data falling"),
    (and_constraints(pins=("A",)), "no setup search of B with the data rising"),
    (and_constraints() + [table_part("setup", True, 0.02, 0.03, pin="D")], r"searches of \['D'\], which are no data"),
])
def test_and_flip_flop_assembly_with_other_searches_fails(constraints, message):
    recipe = characterise.family(AND_FLIP_FLOP)
    run = dict(side_state_run(244.0, 245.0, 0.02), quiet=and_quiet_steps(recipe))
    run["rows"][0]["edges"][0]["Q"]["rising"] = True
    run["rows"][0]["edges"][0]["Q_N"]["rising"] = False
    with pytest.raises(CharacteriseError, match=message):
        characterise.assemble(AND_FLIP_FLOP, TYPICAL, recipe, [], [run], constraints, {}, {"VBN": 0.9e-12})


class KnownAndCell(KnownCell):
    def boundary(self, trial):
        return self.boundaries(trial.pin, trial.kind, trial.data_rises, trial.history.label, trial.slew)


def and_boundaries(pin, kind, rises, label, slew):
    """Constraints (s) shaped as the extracted cml_dffand's at typ: the pin B's data edges some 26 ps
    apart at 120 ps slews and further at 400 ps, its worst hold in opposite running."""
    base = {("A", "setup", True): -0.0538, ("A", "setup", False): -0.0612, ("A", "hold", True): 0.0677,
            ("A", "hold", False): 0.0781, ("B", "setup", True): 0.0295, ("B", "setup", False): 0.0035,
            ("B", "hold", True): -0.0081, ("B", "hold", False): 0.0104}[(pin, kind, rises)]
    slope = {("B", "setup", False): -0.127, ("B", "hold", False): 0.112}.get((pin, kind, rises), 0.05)
    worst = {"setup": "same running", "hold": "opposite running" if pin == "B" else "opposite rested"}[kind]
    lower = 0.0 if label == worst else 0.004 + 0.001 * len(label)
    return (base + slope * (slew * 1e9 - 0.12) - lower) * 1e-9


def check_and_entries(entries, cell, slew):
    recipe = characterise.family(AND_FLIP_FLOP)
    resolution = characterise.RESOLUTION_NS * 1e-9
    assert sorted(characterise.search_key(entry) for entry in entries) == sorted(characterise.constraint_keys(recipe))
    for entry in entries:
        found = {history.label: cell.boundaries(entry["pin"], entry["kind"], entry["data_rises"], history.label, slew)
                 for history in recipe.histories_of(entry["kind"])}
        value = entry["values_ns"][0] * 1e-9
        assert max(found.values()) <= value < max(found.values()) + resolution, entry
        assert entry["worst"] == max(found, key=found.get)


def test_and_flip_flop_searches_share_their_decks(known_context, monkeypatch):
    known_context.cell = AND_FLIP_FLOP
    cell = KnownAndCell(and_boundaries)
    monkeypatch.setattr(characterise, "constraint_run", cell)
    entries = characterise.constraint_search(known_context, 0.12e-9)
    check_and_entries(entries, cell, 0.12e-9)

    # each trial runs alone; the first round's step holds the hold of both pins with the clock at rest,
    # and their setup with it running, each with the timing of one deck of them both
    assert all(len(deck) == 1 for deck in cell.decks)
    steps = list(cell.steps.values())
    first = [sorted((trial.pin, trial.kind) for trial in step["trials"]) for step in steps[:2]]
    assert first == [[("A", "hold"), ("B", "hold")], [("A", "setup"), ("B", "setup")]]
    for step in steps:
        assert len({trial.history.running for trial in step["trials"]}) == 1
        assert step["timings"] == {characterise.constraint_timing(known_context, step["trials"])}

    # the falling edge of B lies 26 ps from its rising edge and is searched from the whole bracket,
    # so no bracket had to be moved
    reach = characterise.BRACKET_NS * 1e-9 + characterise.BRACKET_EDGE * characterise.edge_length(
        config.waveform(), 0.12e-9)
    assert {trial.offset for trial in cell.trials() if not trial.data_rises} >= {0.0}
    assert all(abs(trial.offset) <= reach for trial in cell.trials())


@pytest.mark.parametrize("slew", [0.02e-9, 0.4e-9])
def test_and_flip_flop_search_from_seeds(known_context, monkeypatch, slew):
    known_context.cell = AND_FLIP_FLOP
    cell = KnownAndCell(and_boundaries)
    monkeypatch.setattr(characterise, "constraint_run", cell)
    seeds = {characterise.search_key(entry): entry for entry in characterise.constraint_search(known_context, 0.12e-9)}
    cell.decks.clear()
    characterise.constraint_search(known_context, slew)
    unseeded = len(cell.trials())
    cell.decks.clear()
    check_and_entries(characterise.constraint_search(known_context, slew, seeds), cell, slew)
    assert len(cell.trials()) < unseeded


def test_and_flip_flop_other_histories_are_tried_in_one_step_for_each_edge(known_context, monkeypatch):
    known_context.cell = AND_FLIP_FLOP
    cell = KnownAndCell(and_boundaries)
    monkeypatch.setattr(characterise, "constraint_run", cell)
    search = characterise.ConstraintSearch(known_context, 0.12e-9)
    recipe = search.recipe
    found = {key: (and_boundaries(*key, recipe.first_history(key[1]).label, 0.12e-9) + 1e-12,
                   recipe.first_history(key[1])) for key in characterise.constraint_keys(recipe)}
    search.worst_of_histories(found)
    # each edge's checks share one step with the clock at rest and one with it running, before any
    # upward search
    checks = [step["trials"] for step in cell.steps.values() if len(step["trials"]) > 2][:4]
    assert [(trials[0].data_rises, trials[0].history.running) for trials in checks] == [
        (True, False), (True, True), (False, False), (False, True)]
    assert sum(len(trials) for trials in checks) == 4 * 3 + 4 * 1


# a running copy against the whole run of its clock

def test_running_start_against_the_whole_run(merged, tmp_path):
    """The setup of B in cml_dffand at slow, started from the state of its running clock, against one
    deck that runs every cycle from the operating point. The common source of the A pair floats with
    B low and follows the clock for nanoseconds, so a start that lost it shows here."""
    corner, slew = "slow_1p08V_125C", 0.02e-9
    ctx = characterise.context(AND_FLIP_FLOP, corner, tmp_path / "context", merged(AND_FLIP_FLOP))
    recipe = characterise.family(AND_FLIP_FLOP)
    history = characterise.History(running=True)
    trials = [characterise.Trial("setup", True, slew, offset, history, "B") for offset in (0.05e-9, 0.02e-9)]
    close, stop = characterise.constraint_timing(ctx, trials)
    rest = characterise.quiet_phase(ctx.waveform, slew, characterise.RUNNING_REST_NS * 1e-9)
    lead, _ = characterise.duration(ctx.waveform, slew)
    cycles = characterise.running_cycles(rest, characterise.RUNNING_NS)
    shift = 0.3e-9 - lead + 2 * cycles * rest - (close - 2 * rest)

    started, whole = [], []
    for index, trial in enumerate(trials):
        (works,) = characterise.constraint_run(ctx, [trial], tmp_path / f"started{index}", (close, stop))
        initial, events, stored = recipe.prelude(history, False, close, slew, ctx.waveform, "B")
        deck = ctx.deck(f"cml_dffand whole run {index}")
        events = [(0.3e-9 - lead + cycle * rest, "CK", cycle % 2 == 0, slew) for cycle in range(2 * cycles)] + [
            (moment + shift, pin, high, edge) for moment, pin, high, edge in
            events + [(close, "CK", True, slew), (close - trial.offset, "B", True, slew)]]
        copy = deck.add("c0", initial, events, {pin: 1e-15 for pin in recipe.outputs}, ctx.guesses(stored))
        waves = deck.run(tmp_path / f"whole{index}", stop + shift, characterise.CONSTRAINT_STEP)
        names = deck.vectors()
        table = ngspice.read_table(tmp_path / f"started{index}" / "wave.txt", names)
        inside = waves.time >= shift + 0.1e-9
        own = np.interp(waves.time[inside] - shift, table["time"], table["v(q_c0)"] - table["v(q_n_c0)"])
        started.append((works, own))
        whole.append(waves.differential(copy, "Q")[inside])

    # the first setup is taken and the second not, in either run
    assert [works for works, _ in started] == [True, False]
    assert whole[0][-1] > 0.2 > -0.2 > whole[1][-1]
    for (_, own), full in zip(started, whole):
        # 0.09 mV apart as written, and 32 mV apart where the trial starts from its operating point instead
        assert np.max(np.abs(own - full)) < 0.002, np.max(np.abs(own - full))


# setup of the side pin against a deck of its own

def and_liberty_cell(corner):
    library = verilog.parse(built(BUILD / "lib" / f"knurl_{corner}.lib").read_text())
    (cell,) = verilog.find(library, "cell", AND_FLIP_FLOP)
    return cell


def own_side_setup_deck(ctx, offset, slew, folder):
    """One cml_dffand on an ideal VBN at the fixture's level, A high: B rises offset before a rising
    edge of CK, after the clock has run at its shortest phases as in the same running history.
    Returns the differential output shortly after the start and at the end."""
    vdd = ctx.corner.vdd
    shape = measure.scaled_waveform(config.waveform(), slew)
    length = shape[-1][0] - shape[0][0]
    rest = characterise.RUNNING_REST_NS * 1e-9 + length
    cycles = characterise.running_cycles(rest, characterise.RUNNING_NS) + 1
    close = 0.5e-9 + 2 * cycles * rest
    stop = close + length + 1.5e-9

    def source(pin, crossings, high_first):
        low, high = (config.level(text, vdd) for text in ctx.setup.levels[pin])
        points, level = [(0.0, high if high_first else low)], high_first
        for moment in crossings:
            first, last = (high, low) if level else (low, high)
            points += [(moment + offset_time, first + share * (last - first)) for offset_time, share in shape]
            level = not level
        return " ".join(f"{when:.6e} {value:.6f}" for when, value in points)

    clock = [close - (2 * cycles - index) * rest for index in range(2 * cycles)] + [close]
    lines = ["* cml_dffand setup of B, own deck"] + ngspice.header(ctx.corner)
    lines += [f".include {path.resolve()}" for path in ctx.includes + [ctx.netlist]]
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vbn vbn 0 {ctx.fixture_nodes['vbn']}",
              f"va a 0 pwl({source('A', [], True)})", f"van an 0 pwl({source('A', [], False)})",
              f"vb b 0 pwl({source('B', [close - offset], False)})",
              f"vbn_ bn 0 pwl({source('B', [close - offset], True)})",
              f"vck ck 0 pwl({source('CK', clock, False)})", f"vckn ckn 0 pwl({source('CK', clock, True)})",
              "x1 a an b bn ck ckn q qn vbn vdd vss cml_dffand", "cq q 0 1f", "cqn qn 0 1f",
              f".nodeset v(q)={vdd - 0.3} v(qn)={vdd}", ".option method=gear reltol=1e-4", ".control",
              "set wr_singlescale", "set numdgt=15", f"tran 0.5p {stop} 0 5p", "wrdata wave.txt v(q) v(qn)",
              "quit", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder)
    table = np.loadtxt(folder / "wave.txt")
    difference = table[:, 1] - table[:, 2]
    return float(np.interp(0.2e-9, table[:, 0], difference)), float(difference[-1])


@pytest.mark.parametrize("corner", [TYPICAL, "slow_1p08V_125C"])
def test_side_setup_against_own_deck(corner, tmp_path, merged):
    (pin,) = verilog.find(and_liberty_cell(corner), "pin", "B")
    (timing,) = [group for group in verilog.find(pin, "timing") if group["attributes"]["timing_type"] == "setup_rising"]
    (setup,) = verilog.find(timing, "rise_constraint")
    (values,) = verilog.values(setup)
    slews = [float(value) for value in setup["attributes"]["index_1"][0].split(",")]
    value = values[slews.index(0.12)] * 1e-9
    ctx = characterise.context(AND_FLIP_FLOP, corner, tmp_path, merged(AND_FLIP_FLOP))

    # taken 3 ps before the table's setup, and not 5 ps after it: a table off by a factor of 2 either
    # way (about 15 ps), or holding the falling edge's setup (about 27 ps less), misses one of them
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        early, late = pool.map(lambda offset, name: own_side_setup_deck(ctx, offset, 0.12e-9, tmp_path / name),
                               (value + 3e-12, value - 5e-12), ("early", "late"))
    assert early[0] < -0.2 and late[0] < -0.2
    assert early[1] > 0.2, (value, early)
    assert late[1] < -0.2, (value, late)


# the library's constraints of cml_dffand just past each limit

def test_and_flip_flop_constraints_just_past_each_limit(merged, tmp_path):
    slew = 0.12e-9
    entries = built_constraints(AND_FLIP_FLOP, slew)
    found = just_past_each_limit(AND_FLIP_FLOP, merged(AND_FLIP_FLOP), tmp_path, entries, slew)
    assert found == {key: (True, False) for key, _, _ in entries}, entries


# copies started from the operating point of a copy alone

def test_isolated_deck_starts_each_copy_from_its_point():
    recipe = characterise.family(FLIP_FLOP)
    asked = []

    def points(initial, guesses):
        asked.append((dict(initial), dict(guesses)))
        return {"m": 1.1 if initial["D"] else 0.9, "x44.dt": 0.0}

    deck = characterise.IsolatedDeck("points", config.cell(FLIP_FLOP), cml_spec.load().corner(TYPICAL),
                                     Path("cml_dff.spice"), [], config.waveform(), recipe.inputs, recipe.outputs,
                                     {"vbn": 0.36}, points=points)
    for index in range(2):
        deck.add(f"c{index}", recipe.start(index == 1), guesses={"Q": 0.9, "Q_N": 1.2})
    (nodeset,) = deck_lines(deck, ".nodeset")
    assert nodeset.split()[1:] == ["v(vbn_c0)=0.36", "v(vbn_c1)=0.36", "v(xc0.m)=0.9", "v(xc0.x44.dt)=0",
                                   "v(xc1.m)=1.1", "v(xc1.x44.dt)=0"]
    assert deck_lines(deck, ".ic") == [".ic v(q_c0)=0.9 v(q_n_c0)=1.2 v(q_c1)=0.9 v(q_n_c1)=1.2"]
    assert asked[:2] == [({"D": False, "CK": False}, {"Q": 0.9, "Q_N": 1.2}),
                         ({"D": True, "CK": False}, {"Q": 0.9, "Q_N": 1.2})]


@pytest.fixture
def point_context(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "POINTS", {})
    ctx = characterise.Context(cell=FLIP_FLOP, corner=cml_spec.load().corner(TYPICAL), setup=config.cell(FLIP_FLOP),
                               netlist=Path("cml_dff.spice"), includes=[], waveform=config.waveform(), folder=tmp_path,
                               swing=0.3, fixture_nodes={"vbn": 0.36})
    return ctx


def test_operating_point_is_run_once_and_read_back(point_context, monkeypatch):
    decks = []

    def run(text, folder):
        decks.append(text)
        return "xp.m = 1.15\nxp.m_n = 9.0e-01\nq_p = 0.9\nn.xp.x0.nsg13_lv_nmos#gp = 0.4\nxp.sam = nan\n"

    monkeypatch.setattr(ngspice, "run", run)
    initial, guesses = {"D": True, "CK": False}, {"Q": 1.2, "Q_N": 0.9}
    found = characterise.operating_point(point_context, initial, guesses)
    assert found == {"m": 1.15, "m_n": 0.9}
    (text,) = decks
    assert "\nop\nprint all\n" in text and "tran " not in text and ".ic v(q_p)=1.2 v(q_n_p)=0.9" in text

    # another worker reads the kept point, and another state is run afresh
    monkeypatch.setattr(characterise, "POINTS", {})
    assert characterise.operating_point(point_context, dict(initial), dict(guesses)) == found
    assert len(decks) == 1
    characterise.operating_point(point_context, {"D": False, "CK": False}, guesses)
    assert len(decks) == 2


def test_operating_point_without_inner_nodes_fails(point_context, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda text, folder: "q_p = 0.9\nxbias.rd = 0.87\nxp.m = ?\n")
    with pytest.raises(CharacteriseError, match="gives no inner node"):
        characterise.operating_point(point_context, {"D": True, "CK": False}, {"Q": 1.2, "Q_N": 0.9})


def test_copies_from_their_points_run_as_from_gmin_stepping(flip_flop_context, tmp_path):
    recipe = characterise.family(FLIP_FLOP)

    # only the started deck runs operating points, so the two can run at once
    def one(name, points):
        deck = flip_flop_context.deck(f"{FLIP_FLOP} {name}")
        if points is None:
            deck.points = None
        copies = [deck.add(f"c{index}", recipe.start(index == 1),
                           [(0.3e-9, "D", index != 1, 0.12e-9), (0.8e-9, "CK", True, 0.12e-9)],
                           {pin: 0.001e-12 for pin in recipe.outputs}, flip_flop_context.guesses(index == 1))
                  for index in range(2)]
        text = deck.render(2e-9, characterise.LARGEST_STEP)
        assert ("v(xc0." in text) == (points is not None)
        waves = deck.run(tmp_path / name, 2e-9, characterise.LARGEST_STEP)
        return [waves.differential(copy, "Q") for copy in copies]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(one, ("stepped", "started"), (None, True)))

    # the operating point is the same, so the runs agree to far below a mV
    for stepped, started in zip(*found):
        assert abs(started[0] - stepped[0]) < 1e-6 and abs(started[-1] - stepped[-1]) < 1e-6
        assert abs(stepped[-1]) > 0.2
    assert found[0][0][-1] > 0.2 and found[0][1][-1] < -0.2
