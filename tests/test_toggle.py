import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from knurl import characterise, config, measure, ngspice, pairs, schematic, toggle
from knurl import spec as cml_spec
from knurl.toggle import ToggleError

from characterisation import rates_either_side

pytestmark = pytest.mark.usefixtures("shared_runs")

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUILD = ROOT / "build"
RECORDED = CASES / "toggle_cml_dff_schematic_typ.json"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
AND = "cml_dffand"
RUNS = [("A", "B"), ("B", "A")]
WORKERS = 2


@pytest.fixture(scope="module")
def dff_schematic(tmp_path_factory):
    return schematic.write("cml_dff", tmp_path_factory.mktemp("schematic"))


@pytest.fixture(scope="module")
def and_schematic(tmp_path_factory):
    return schematic.write(AND, tmp_path_factory.mktemp("schematic"))


def deck_lines(cell="cml_dff", frequency=2e9, fed=None, corner=TYPICAL):
    spec = cml_spec.load()
    deck, _ = toggle.divider_deck(cell, spec.corner(corner), frequency, config.cell(cell), Path(f"{cell}.spice"),
                                  [], {"vbn": 0.5}, 0.3, spec.toggle, fed)
    return deck.splitlines()


def instances(lines, cell):
    return [line.split() for line in lines if line.split() and line.split()[-1] == cell]


# deck

def test_flip_flop_deck_wiring():
    lines = deck_lines()
    (words,) = instances(lines, "cml_dff")
    ports = dict(zip(config.cell("cml_dff").ports, words[1:-1]))
    assert words[0] == "xdff"
    assert ports["D"] == ports["Q_N"] == "q_n"
    assert ports["D_N"] == ports["Q"] == "q"
    assert (ports["CK"], ports["CK_N"], ports["VDD"], ports["VSS"]) == ("ck", "ck_n", "cells", "vss")
    assert "xclock in in_n ck ck_n vbn buf vss knurl_clock_stage" in lines
    assert "* D and Q are both L1 pins, so Q_N drives D and Q drives D_N with no level shift" in lines


def test_flip_flop_deck_start_state():
    lines = deck_lines()
    (start,) = [line for line in lines if line.startswith(".ic ")]
    assert dict(re.findall(r"v\(([\w.]+)\)=([0-9.]+)", start)) == {"q": "0.9", "q_n": "1.2", "xdff.m": "1.2",
                                                                    "xdff.m_n": "0.9"}
    (written,) = [line.split() for line in lines if line.startswith("wrdata ")]
    assert written[2:] == ["v(ck)", "v(ck_n)", "v(xdff.m)", "v(xdff.m_n)", "v(q)", "v(q_n)", "i(vcells)"]


def test_latch_deck_keeps_its_two_cells():
    lines = deck_lines("cml_latch")
    assert [words[0] for words in instances(lines, "cml_latch")] == ["xmaster", "xslave"]
    assert ".ic v(q)=0.9 v(q_n)=1.2 v(m)=1.2 v(m_n)=0.9" in lines
    assert not any(line.startswith("* D and Q") for line in lines)


def sources(lines):
    return {words[1]: words[3] for words in (line.split() for line in lines)
            if len(words) == 4 and words[0].startswith("v") and words[2] == "0"}


@pytest.mark.parametrize("fed, held", RUNS)
def test_and_deck_feeds_one_pin_and_holds_the_other(fed, held):
    # at slow the high L1 level is 1.08 V and the low one 0.78 V
    lines = deck_lines(AND, fed=fed, corner=SLOW)
    (words,) = instances(lines, AND)
    ports = dict(zip(config.cell(AND).ports, words[1:-1]))
    assert words[0] == "xdff"
    assert ports[fed] == ports["Q_N"] == "q_n"
    assert ports[f"{fed}_N"] == ports["Q"] == "q"
    assert (ports["CK"], ports["CK_N"], ports["VDD"], ports["VSS"]) == ("ck", "ck_n", "cells", "vss")
    levels = sources(lines)
    assert (levels[ports[held]], levels[ports[f"{held}_N"]]) == ("1.08", "0.78")
    assert {ports[held], ports[f"{held}_N"]}.isdisjoint({"q", "q_n", "cells", "fix", "buf"})
    assert f"* {fed} and Q are both L1 pins, so Q_N drives {fed} and Q drives {fed}_N with no level shift" in lines
    (start,) = [line for line in lines if line.startswith(".ic ")]
    assert dict(re.findall(r"v\(([\w.]+)\)=([0-9.]+)", start)) == {"q": "0.78", "q_n": "1.08", "xdff.m": "1.08",
                                                                    "xdff.m_n": "0.78"}


@pytest.mark.parametrize("fed", [None, "D", "CK"])
def test_and_deck_needs_a_data_pin_to_feed(fed):
    with pytest.raises(ToggleError, match="with Q_N on one of A B"):
        deck_lines(AND, fed=fed)


def test_latch_takes_no_fed_pin():
    with pytest.raises(ToggleError, match="latch pair and takes no fed pin"):
        deck_lines("cml_latch", fed="D")


def test_and_runs_named():
    assert toggle.runs(AND) == ("A", "B")
    assert toggle.runs("cml_dff") == toggle.runs("cml_latch") == (None,)


def spec_with_classes(folder, entry, cell="cml_dff"):
    text = cml_spec.SPEC.read_text()
    text, count = re.subn(rf"^{cell} = \{{.*\}}$", entry, text, count=1, flags=re.M)
    assert count == 1
    path = folder / "cml.toml"
    path.write_text(text)
    return path


def test_feedback_needs_one_class(tmp_path):
    assert toggle.feedback_check("cml_dff") == "L1"
    path = spec_with_classes(tmp_path, 'cml_dff = {D = "L1", CK = "LC", Q = "L2"}')
    with pytest.raises(ToggleError, match="without a level shift"):
        toggle.feedback_check("cml_dff", path)


@pytest.mark.parametrize("entry, message", [('cml_dff = {D = "L1", CK = "LC"}', "both D and Q"),
                                            ('cml_nocell = {D = "L1", Q = "L1"}', "no .sizing.classes. entry")])
def test_feedback_classes_missing(tmp_path, entry, message):
    with pytest.raises(ToggleError, match=message):
        toggle.feedback_check("cml_dff", spec_with_classes(tmp_path, entry))


def test_feedback_classes_garbled(tmp_path):
    path = tmp_path / "cml.toml"
    path.write_text("[sizing.classes\n")
    with pytest.raises(ToggleError, match="cannot read"):
        toggle.feedback_check("cml_dff", path)


@pytest.mark.parametrize("fed, held", RUNS)
def test_and_feedback_checked_on_the_fed_pin(monkeypatch, tmp_path, fed, held):
    entry = f'cml_dffand = {{{fed} = "L2", {held} = "L1", CK = "L1", Q = "L1"}}'
    monkeypatch.setattr(cml_spec, "SPEC", spec_with_classes(tmp_path, entry, AND))
    with pytest.raises(ToggleError, match=f"takes {fed} at L2 and drives Q at L1"):
        deck_lines(AND, fed=fed)
    assert any(line.startswith("xdff ") for line in deck_lines(AND, fed=held))


@pytest.mark.parametrize("fed, held", RUNS)
def test_and_feedback_class_missing(monkeypatch, tmp_path, fed, held):
    entry = f'cml_dffand = {{{held} = "L1", CK = "L1", Q = "L1"}}'
    monkeypatch.setattr(cml_spec, "SPEC", spec_with_classes(tmp_path, entry, AND))
    with pytest.raises(ToggleError, match=f"does not name both {fed} and Q"):
        deck_lines(AND, fed=fed)


# runs

@pytest.mark.parametrize("kind", ["schematic", "extracted"])
def test_start_state_taken_by_the_netlist(tmp_path, dff_schematic, merged, kind):
    netlist = dff_schematic if kind == "schematic" else merged("cml_dff")
    ctx = characterise.context("cml_dff", TYPICAL, tmp_path, netlist)
    frequency = 1e9
    plan = dict(cml_spec.load().toggle, settle_cycles=1, measure_cycles=4)
    deck, _ = toggle.divider_deck("cml_dff", ctx.corner, frequency, ctx.setup, ctx.netlist, ctx.includes,
                                  ctx.fixture_nodes, ctx.swing, plan)
    ngspice.run(deck, tmp_path / "run")
    table = ngspice.read_table(tmp_path / "run" / "wave.txt", toggle.COLUMNS)
    vdd = ctx.corner.vdd
    first = {name: table[name][0] for name in ("q", "q_n", "m", "m_n")}
    assert first == pytest.approx({"q": vdd - 0.3, "q_n": vdd, "m": vdd, "m_n": vdd - 0.3}, abs=1e-3)

    # Q holds low until the first rising clock edge, and rises within the clock period that follows
    time = table["time"]
    edge = measure.crossing(time, table["ck"] - table["ck_n"], 0.0, True)
    rise = measure.crossing(time, table["q"] - table["q_n"], 0.0, True)
    assert 0 < edge < rise < edge + 1 / frequency
    before = time < edge
    assert (table["q"][before] < table["q_n"][before]).all()
    assert (table["m"][before] > table["m_n"][before]).all()


def dead_slave(folder, netlist):
    text, count = re.subn(r"^(XMTS TS) VBN ", r"\1 VSS ", Path(netlist).read_text(), flags=re.M)
    assert count == 1
    path = folder / "cml_dff.spice"
    path.write_text(text)
    return path


def test_dead_slave_does_not_divide(tmp_path, dff_schematic):
    netlist = dead_slave(tmp_path, dff_schematic)
    verdict = toggle.point("cml_dff", TYPICAL, 2e9, tmp_path / "point", netlist)
    assert not verdict["divides"] and not verdict["passes"]


def test_search_with_no_dividing_point_fails(tmp_path, dff_schematic):
    netlist = dead_slave(tmp_path, dff_schematic)
    with pytest.raises(SystemExit, match="no point of the grid divides"):
        toggle.main(["cml_dff", "--corner", TYPICAL, "--workers", str(WORKERS), "--netlist", str(netlist),
                     "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out" / "cml_dff" / f"{TYPICAL}.json").exists()


def test_search_fails_where_no_verdict_passes(monkeypatch, tmp_path):
    monkeypatch.setattr(toggle, "point", lambda cell, corner, frequency, folder, netlist=None, fed=None: {
        "passes": False, "divides": False, "frequency_ghz": frequency * 1e-9, "energy_fj": 1.0})
    with ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(measure.MeasureError, match="no point of the grid divides"):
            toggle.toggle("cml_dff", TYPICAL, pool, tmp_path)


def test_netlist_option_takes_one_cell(tmp_path, dff_schematic):
    with pytest.raises(SystemExit, match="exactly one cell"):
        toggle.main(["cml_dff", "cml_latch", "--netlist", str(dff_schematic), "--out", str(tmp_path)])


@pytest.mark.parametrize("net", ["M", "M_N"])
def test_netlist_without_the_master_nets(tmp_path, dff_schematic, net):
    netlist = tmp_path / "cml_dff.spice"
    netlist.write_text(re.sub(rf"(?<=\s){net}(?=\s)", f"{net}X", dff_schematic.read_text()))
    with pytest.raises(ToggleError, match=f"has no net {net} in cml_dff"):
        toggle.point("cml_dff", TYPICAL, 2e9, tmp_path / "point", netlist)


@pytest.mark.parametrize("fed, net", [("A", "M"), ("B", "M_N")])
def test_and_netlist_without_the_master_nets(tmp_path, and_schematic, fed, net):
    netlist = tmp_path / f"{AND}.spice"
    netlist.write_text(re.sub(rf"(?<=\s){net}(?=\s)", f"{net}X", and_schematic.read_text()))
    with pytest.raises(ToggleError, match=f"has no net {net} in {AND}"):
        toggle.point(AND, TYPICAL, 2e9, tmp_path / "point", netlist, fed)


def fake_point(cell, corner, frequency, folder, netlist=None, fed=None):
    top = {None: 1.9e9, "A": 1.6e9, "B": 1.45e9}[fed]
    return {"passes": frequency <= top, "divides": True, "frequency_ghz": round(frequency * 1e-9, 9),
            "energy_fj": {None: 260.0, "A": 262.0, "B": 264.0}[fed], "least_swing_mv": 250.0}


def test_and_runs_in_one_file(monkeypatch, tmp_path):
    monkeypatch.setattr(toggle, "point", fake_point)
    toggle.main([AND, "cml_dff", "--corner", TYPICAL, "--workers", str(WORKERS), "--out", str(tmp_path)])
    found = json.loads((tmp_path / AND / f"{TYPICAL}.json").read_text())
    assert (found["cell"], found["corner"], found["design_ghz"]) == (AND, TYPICAL, 2.0)
    assert sorted(found["runs"]) == ["A", "B"]
    resolution = cml_spec.load().toggle["resolution_ghz"]
    for fed, held, top, energy in (("A", ["B"], 1.6, 262.0), ("B", ["A"], 1.45, 264.0)):
        run = found["runs"][fed]
        assert (run["fed"], run["held"], run["energy_fj_at_design"]) == (fed, held, energy)
        assert top - resolution < run["rate_ghz"] <= top
    dff = json.loads((tmp_path / "cml_dff" / f"{TYPICAL}.json").read_text())
    assert "runs" not in dff and "fed" not in dff
    assert 1.9 - resolution < dff["rate_ghz"] <= 1.9


def test_and_file_needs_both_runs():
    with pytest.raises(ToggleError, match="no run with Q_N on B"):
        toggle.grouped(AND, TYPICAL, {"A": {"rate_ghz": 1.6}})


# reported rates against fixed-frequency runs

def test_recorded_schematic_rate_by_fixed_frequency_runs(tmp_path, dff_schematic):
    result = json.loads(RECORDED.read_text())
    assert (result["cell"], result["corner"]) == ("cml_dff", TYPICAL)
    rate = result["rate_ghz"] * 1e9
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        under, over = pool.map(lambda name, share: toggle.point("cml_dff", TYPICAL, share * rate, tmp_path / name,
                                                                dff_schematic), ("under", "over"), (0.95, 1.05))
    assert under["passes"], \
        f"{RECORDED.name} is stale: rerun python3 -m knurl.toggle cml_dff --netlist on the schematic"
    assert not over["passes"]


def test_recorded_schematic_energy(tmp_path, dff_schematic):
    result = json.loads(RECORDED.read_text())
    design = result["design_ghz"] * 1e9
    measured = toggle.point("cml_dff", TYPICAL, design, tmp_path / "design", dff_schematic)["energy_fj"]
    assert measured == pytest.approx(result["energy_fj_at_design"], rel=0.01)

    # both latch tails at I0 and the clock buffer's at its share of I0 for one input cycle, a little
    # less since the tails sit below their current while switching
    corner = cml_spec.load().corner(TYPICAL)
    share = pairs.point().buffer_share
    hand = (2 + share) * cml_spec.load().i0_ua * 1e-6 * corner.vdd / design * 1e15
    assert 0.88 * hand < measured < hand


def test_one_frequency_run(tmp_path, dff_schematic, capsys):
    """--at runs each cell once: a pass at half the recorded rate, and a fail above it, which exits 1."""
    rate = json.loads(RECORDED.read_text())["rate_ghz"]
    common = ["cml_dff", "--corner", TYPICAL, "--netlist", str(dff_schematic), "--out", str(tmp_path)]
    assert toggle.main(common + ["--at", f"{rate / 2:.4f}"]) == 0
    assert "passes" in capsys.readouterr().out
    assert toggle.main(common + ["--at", f"{1.2 * rate:.4f}"]) == 1
    assert "fails" in capsys.readouterr().out


@pytest.mark.parametrize("value", ["0", "-1"])
def test_one_frequency_must_be_above_zero(tmp_path, dff_schematic, value):
    with pytest.raises(SystemExit, match="frequency above zero"):
        toggle.main(["cml_dff", "--corner", TYPICAL, "--netlist", str(dff_schematic), "--out", str(tmp_path),
                     "--at", value])


@pytest.mark.parametrize("corner", [TYPICAL, "slow_1p08V_125C"])
def test_built_rate_by_fixed_frequency_runs(tmp_path, merged, corner):
    path = BUILD / "toggle" / "cml_dff" / f"{corner}.json"
    assert path.is_file(), f"{path} is missing: run make toggle"
    rate = json.loads(path.read_text())["rate_ghz"] * 1e9
    under, over = rates_either_side("cml_dff", corner, rate, tmp_path, merged("cml_dff"), WORKERS)
    assert under["passes"]
    assert not over["passes"]


# the flip-flop with the merged AND, extracted, on the netlist that the search ran

def built_and(corner):
    path = BUILD / "toggle" / AND / f"{corner}.json"
    assert path.is_file(), f"{path} is missing: run python3 -m knurl.toggle {AND}"
    return json.loads(path.read_text())["runs"]


def _and_point(arguments):
    corner, frequency, folder, netlist, fed = arguments
    return toggle.point(AND, corner, frequency, folder, netlist, fed)


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("fed", ["A", "B"])
def test_and_built_rate_just_inside_and_past(tmp_path, merged, corner, fed):
    rate = built_and(corner)[fed]["rate_ghz"] * 1e9
    resolution = cml_spec.load().toggle["resolution_ghz"] * 1e9
    netlist = merged(AND)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        inside, past = pool.map(_and_point, [(corner, rate, tmp_path / "inside", netlist, fed),
                                             (corner, rate + resolution, tmp_path / "past", netlist, fed)])
    assert inside["passes"]
    assert not past["passes"]


@pytest.mark.parametrize("fed", ["A", "B"])
def test_and_energy_by_hand(tmp_path, merged, fed):
    plan = cml_spec.load().toggle
    design = plan["design_ghz"] * 1e9
    verdict = toggle.point(AND, TYPICAL, design, tmp_path, merged(AND), fed)
    table = ngspice.read_table(tmp_path / "run" / "wave.txt", toggle.COLUMNS)

    # supply charge over the measured cycles times VDD, over the input cycles counted on the clock
    time, vdd = table["time"], cml_spec.load().corner(TYPICAL).vdd
    inside = time >= plan["settle_cycles"] / design
    clock = table["ck"][inside] - table["ck_n"][inside]
    cycles = np.count_nonzero((clock[:-1] < 0) & (clock[1:] >= 0))
    assert cycles == plan["measure_cycles"]
    charge = -np.trapezoid(table["i_cells"][inside], time[inside])
    assert verdict["energy_fj"] == pytest.approx(vdd * charge / cycles * 1e15, rel=0.01)

    # the master's and slave's tails at I0 and the clock buffer's at its share of I0 for one input
    # cycle, a little less since the tails sit below their current while switching
    tails = (2 + pairs.point().buffer_share) * cml_spec.load().i0_ua * 1e-6 * vdd / design * 1e15
    assert 0.88 * tails < verdict["energy_fj"] < tails


def test_and_one_frequency_for_both_runs(tmp_path, capsys):
    found = built_and(TYPICAL)
    rates = sorted(found[fed]["rate_ghz"] for fed in ("A", "B"))
    common = [AND, "--corner", TYPICAL, "--workers", str(WORKERS), "--out", str(tmp_path)]
    assert toggle.main(common + ["--at", f"{rates[0] / 2:.4f}"]) == 0
    out = capsys.readouterr().out
    assert out.count("passes") == 2
    assert f"{AND} with Q_N on A and B high at {TYPICAL}" in out and f"{AND} with Q_N on B and A high" in out

    # between the two rates one run passes and the other fails
    assert toggle.main(common + ["--at", f"{sum(rates) / 2:.4f}"]) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith(AND)]
    slower = min(("A", "B"), key=lambda fed: found[fed]["rate_ghz"])
    verdicts = {line.split()[4]: line.rsplit(" ", 1)[-1] for line in lines}
    assert verdicts == {slower: "fails", "B" if slower == "A" else "A": "passes"}
