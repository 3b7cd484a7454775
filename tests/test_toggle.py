import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from knurl import characterise, config, measure, ngspice, pairs, schematic, toggle
from knurl import spec as cml_spec
from knurl.toggle import ToggleError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUILD = ROOT / "build"
EXTRACTED = BUILD / "extracted" / "cml_dff.spice"
RECORDED = CASES / "toggle_cml_dff_schematic_typ.json"
TYPICAL = "typ_1p20V_25C"
WORKERS = 4


@pytest.fixture(scope="module")
def dff_schematic(tmp_path_factory):
    return schematic.write("cml_dff", tmp_path_factory.mktemp("schematic"))


def netlist_of(kind, schematic_netlist):
    if kind == "schematic":
        return schematic_netlist
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make extract"
    return EXTRACTED


def deck_lines(cell="cml_dff", frequency=2e9):
    spec = cml_spec.load()
    deck, _ = toggle.divider_deck(cell, spec.corner(TYPICAL), frequency, config.cell(cell), Path(f"{cell}.spice"),
                                  [], {"vbn": 0.5}, 0.3, spec.toggle)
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


def spec_with_classes(folder, entry):
    text = cml_spec.SPEC.read_text()
    text, count = re.subn(r"^cml_dff = \{.*\}$", entry, text, count=1, flags=re.M)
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


# runs

@pytest.mark.parametrize("kind", ["schematic", "extracted"])
def test_start_state_taken_by_the_netlist(tmp_path, dff_schematic, kind):
    netlist = netlist_of(kind, dff_schematic)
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
    monkeypatch.setattr(toggle, "point", lambda cell, corner, frequency, folder, netlist=None: {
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


# reported rates against fixed-frequency runs

def test_recorded_schematic_rate_by_fixed_frequency_runs(tmp_path, dff_schematic):
    result = json.loads(RECORDED.read_text())
    assert (result["cell"], result["corner"]) == ("cml_dff", TYPICAL)
    rate = result["rate_ghz"] * 1e9
    assert toggle.point("cml_dff", TYPICAL, 0.95 * rate, tmp_path / "under", dff_schematic)["passes"], \
        f"{RECORDED.name} is stale: rerun python3 -m knurl.toggle cml_dff --netlist on the schematic"
    assert not toggle.point("cml_dff", TYPICAL, 1.05 * rate, tmp_path / "over", dff_schematic)["passes"]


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
def test_built_rate_by_fixed_frequency_runs(tmp_path, corner):
    path = BUILD / "toggle" / "cml_dff" / f"{corner}.json"
    assert path.is_file(), f"{path} is missing: run make toggle"
    rate = json.loads(path.read_text())["rate_ghz"] * 1e9
    assert toggle.point("cml_dff", corner, 0.95 * rate, tmp_path / "under")["passes"]
    assert not toggle.point("cml_dff", corner, 1.05 * rate, tmp_path / "over")["passes"]
