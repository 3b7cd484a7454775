import math
import re
import shutil
from pathlib import Path

import pytest

from knurl import dcbench, ngspice, pairs, rules as kit_rules, spec as cml_spec
from knurl.dcbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "latch_dc.sp"
REPLICA = ROOT / "benches" / "replica_bias.sp"
SCHEMATIC = ROOT / "cells" / "cml_latch.cdl"
NETLIST = ROOT / "build" / "extracted" / "cml_latch.spice"
LEAST = {"swing_mv": 250.0, "swing_bcs_mv": 250.0, "tail_vds_v": 0.15, "tail_current_ua": 90.0}
AT_LEAST = {"tail_vds_v": 0.15, "tail_ua": 90.0, "swing_mv": 250.0}


def case(name):
    return (CASES / name).read_text()


def test_normal_output():
    figures = dcbench.parse_figures(case("ngspice_normal.out"))
    assert figures == {"tail_vds_v": 0.199659, "tail_ua": 93.8442, "tail_high_ua": 100.057, "swing_mv": 272.664}


def test_no_figures():
    with pytest.raises(BenchError, match="no figures"):
        dcbench.parse_figures(case("ngspice_no_figures.out"))


def test_empty_output():
    with pytest.raises(BenchError):
        dcbench.parse_figures("")


@pytest.mark.parametrize("name, figure", [("ngspice_nan_ind.out", "swing_mv"), ("ngspice_dashes.out", "tail_ua")])
def test_garbled_value(name, figure):
    with pytest.raises(BenchError, match=figure):
        dcbench.parse_figures(case(name))


@pytest.mark.parametrize("name", ["ngspice_nan.out", "ngspice_inf.out"])
def test_not_finite_value(name):
    with pytest.raises(BenchError, match="swing_mv"):
        dcbench.parse_figures(case(name))


def test_partial_output():
    figures = dcbench.parse_figures(case("ngspice_partial.out"))
    with pytest.raises(BenchError, match="swing_mv"):
        dcbench.judge(figures, LEAST)


def verdicts(figures, least=LEAST):
    return {figure: met for figure, _, _, met in dcbench.judge(figures, least)}


def test_judge_at_least():
    assert verdicts(AT_LEAST) == {"tail_vds_v": True, "tail_ua": True, "swing_mv": True}


@pytest.mark.parametrize("figure", sorted(AT_LEAST))
def test_judge_just_below(figure):
    figures = dict(AT_LEAST, **{figure: math.nextafter(AT_LEAST[figure], -math.inf)})
    result = verdicts(figures)
    assert result.pop(figure) is False
    assert all(result.values())


@pytest.mark.parametrize("figure", sorted(AT_LEAST))
def test_judge_just_above(figure):
    figures = dict(AT_LEAST, **{figure: math.nextafter(AT_LEAST[figure], math.inf)})
    assert all(verdicts(figures).values())


@pytest.mark.parametrize("value, least, met", [(0.2, 0.1, True), (0.1, 0.2, False), (-0.1, 0.0, False)])
def test_judge_unequal(value, least, met):
    figures = dict(AT_LEAST, tail_vds_v=value)
    assert verdicts(figures, dict(LEAST, tail_vds_v=least))["tail_vds_v"] is met


def test_judge_swing_at_bcs_least():
    figures = dict(AT_LEAST, swing_mv=255.0)
    assert verdicts(figures, dict(LEAST, swing_bcs_mv=260.0))["swing_mv"] is False


def test_judge_row():
    rows = dcbench.judge(dict(AT_LEAST, tail_ua=95.0), LEAST)
    assert ("tail_ua", 95.0, 90.0, True) in rows


@pytest.mark.parametrize("figure", sorted(AT_LEAST))
def test_judge_missing_figure(figure):
    figures = {name: value for name, value in AT_LEAST.items() if name != figure}
    with pytest.raises(BenchError, match=figure):
        dcbench.judge(figures, LEAST)


def test_judge_missing_least():
    least = {key: value for key, value in LEAST.items() if key != "swing_bcs_mv"}
    with pytest.raises(BenchError, match="swing_bcs_mv"):
        dcbench.judge(AT_LEAST, least)


@pytest.fixture(scope="module")
def bcs():
    return cml_spec.load().corner("slow_rppd_bcs")


def test_deck_without_title(bcs):
    with pytest.raises(BenchError, match="title"):
        dcbench.deck_text(CASES / "bench_untitled.sp", NETLIST, bcs, "/opt/pdk")


def test_empty_deck(tmp_path, bcs):
    bench = tmp_path / "empty.sp"
    bench.write_text("")
    with pytest.raises(BenchError, match="title"):
        dcbench.deck_text(bench, NETLIST, bcs, "/opt/pdk")


def test_deck_layout(bcs):
    lines = dcbench.deck_text(BENCH, NETLIST, bcs, "/opt/pdk").splitlines()
    assert lines[0] == "* latch_dc at slow_rppd_bcs"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2].endswith("cornerRES.lib res_bcs")
    assert ".temp 125" in lines
    assert ".param vdd=1.08" in lines
    assert f".include {NETLIST.resolve()}" in lines
    assert lines[-1] == ".end"
    assert [line.strip().lower() for line in lines].count(".end") == 1


@pytest.fixture(scope="module")
def measured(tmp_path_factory, bcs):
    # a missing netlist or simulator fails the tests rather than skipping them
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make library first"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = ngspice.pdk_root()
    deck = dcbench.deck_text(BENCH, NETLIST, bcs, pdk_root, dcbench.spice_includes())
    return dcbench.run(deck, tmp_path_factory.mktemp("bench"), pdk_root)


def alone(corner, folder, title, lines, figure, value):
    """One figure of the operating point of a small deck at a corner."""
    pdk_root = ngspice.pdk_root()
    deck = [f"* {title}"] + dcbench.header(corner, pdk_root) + lines + [
        ".control", "op", f"let {figure} = {value}", f'echo "{figure} = $&{figure}"', ".endc", ".end", ""]
    return dcbench.run("\n".join(deck), folder, pdk_root)[figure]


def drawn_load():
    """Width and length of the drawn rppd load at the point of [bias]."""
    return pairs.load_size(pairs.point(), kit_rules.load())


def load_resistance(corner, folder, volts):
    width, length = drawn_load()
    lines = [f"Vload top 0 {volts}", f"Xload top 0 0 rppd w={width:g}u l={length:g}u"]
    return alone(corner, folder, "rppd load alone", lines, "load_ohm", "-v(top) / i(vload)")


def test_swing_matches_hand_calculation(tmp_path, bcs, measured):
    swing = cml_spec.load().target_swing_mv / 1000
    resistance = load_resistance(bcs, tmp_path / "load", swing)
    nominal = swing / (cml_spec.load().i0_ua * 1e-6)
    assert 0.67 * nominal < resistance < 1.33 * nominal

    # first order, the whole tail current flows through one load
    expected = measured["tail_high_ua"] * 1e-6 * resistance * 1e3
    assert measured["swing_mv"] == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("line", ["tail_ua = 93.8 uA", "tail_vds_v =", "swing_mv = 1.0 2.0"])
def test_figure_line_with_more_than_a_number(line):
    with pytest.raises(BenchError, match="no numeric value"):
        dcbench.parse_figures(f"swing_mv_ok = 1.0\n{line}\n")


def sheet_resistance(corner_name):
    text = (ngspice.model_dir() / "cornerRES.lib").read_text()
    block = text.split(f".LIB {corner_name}\n", 1)[1].split(".ENDL", 1)[0]
    return float(re.search(r"rsh_rppd\s*=\s*([0-9.]+)", block).group(1))


def test_swing_against_sheet_resistance(measured):
    # I0 times the drawn body, rsh * l / w, leaving out the head and contact resistance, which at bcs
    # falls 6 to 17% under the target swing
    width, length = drawn_load()
    ohms = sheet_resistance("res_bcs") * length / width
    spec = cml_spec.load()
    expected = spec.i0_ua * 1e-6 * ohms * 1e3
    assert 0.83 * spec.target_swing_mv < expected < 0.94 * spec.target_swing_mv
    assert measured["swing_mv"] == pytest.approx(expected, rel=0.08)


def device(path, name):
    """Words of one element line of a netlist, found by its name."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == name.upper():
            return words
    raise AssertionError(f"no element {name} in {path}")


def number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def sizes(words):
    return {key: number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}


def test_tail_current_matches_hand_calculation(measured):
    reference = number(device(REPLICA, "Iref")[3])
    mirror = sizes(device(REPLICA, "Xrt"))
    tail = sizes(device(SCHEMATIC, "MT"))
    ratio = tail["m"] * tail["w"] / tail["l"] / (mirror["w"] / mirror["l"])
    expected = reference * ratio * 1e6
    assert expected == pytest.approx(cml_spec.load().i0_ua)

    # with the clock high the tail sees the replica's own voltages; at the crossing its drain
    # sits lower and the current drops by a few percent
    assert measured["tail_high_ua"] == pytest.approx(expected, rel=0.01)
    assert measured["tail_ua"] == pytest.approx(expected, rel=0.1)


def test_tail_voltage_matches_hand_calculation(tmp_path, bcs, measured):
    spec = cml_spec.load()
    swing = spec.target_swing_mv / 1000
    crossing = bcs.vdd - spec.level_shift_mv["LC"] / 1000 - swing / 2
    data = " ".join(device(SCHEMATIC, "MD")[5:9])
    clock = " ".join(device(SCHEMATIC, "MCK")[5:9])

    # half circuit at the crossing: each clock device and the data device above it carry
    # half the tail current, so the tail sits one clock Vgs below the clock level
    lines = [f"Vout out 0 {bcs.vdd - swing / 2}", f"Vdata data 0 {bcs.vdd}", f"Vclock clock 0 {crossing}",
             f"Xdata out data middle 0 {data}", f"Xclock middle clock tail 0 {clock}",
             f"Itail tail 0 {measured['tail_ua'] / 2}u"]
    expected = alone(bcs, tmp_path / "half", "half circuit at the clock crossing", lines, "tail_v", "v(tail)")
    assert 0.1 < expected < 0.4
    assert measured["tail_vds_v"] == pytest.approx(expected, rel=0.05)


def test_spice_includes_read_from_configuration():
    assert [path.name for path in dcbench.spice_includes()] == ["replica_bias.sp"]


def test_spice_include_missing(tmp_path):
    config = tmp_path / "knurl.toml"
    config.write_text('[spice]\ninclude = ["benches/absent.sp"]\n')
    with pytest.raises(BenchError, match="absent.sp"):
        dcbench.spice_includes(config)


def test_configuration_garbled(tmp_path):
    config = tmp_path / "knurl.toml"
    config.write_text("[spice\n")
    with pytest.raises(BenchError, match="cannot read"):
        dcbench.spice_includes(config)


# command line

def with_least(monkeypatch, folder, values):
    """Point the bench at a copy of the specification with other least values for cml_latch."""
    text = cml_spec.SPEC.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value!r}", text, count=1, flags=re.M)
        assert count == 1, key
    path = folder / "cml.toml"
    path.write_text(text)
    load = cml_spec.load
    monkeypatch.setattr(cml_spec, "load", lambda: load(path))


def test_main_unknown_cell(tmp_path):
    with pytest.raises(SystemExit, match="spec has no least values for cml_nocell"):
        dcbench.main(["cml_nocell", "--out", str(tmp_path)])


def test_main_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setattr(dcbench, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="no extracted netlist .*cml_latch.spice"):
        dcbench.main(["cml_latch", "--out", str(tmp_path / "out")])


def test_main_at_least(monkeypatch, tmp_path, capsys, measured):
    with_least(monkeypatch, tmp_path, {key: measured[figure] for figure, key in dcbench.LEAST_AT_CASE.items()})
    assert dcbench.main(["cml_latch", "--out", str(tmp_path / "out")]) is None
    assert capsys.readouterr().out.count("  met ") == 3


@pytest.mark.parametrize("figure", sorted(dcbench.LEAST_AT_CASE))
def test_main_just_above_least(monkeypatch, tmp_path, capsys, measured, figure):
    key = dcbench.LEAST_AT_CASE[figure]
    with_least(monkeypatch, tmp_path, {key: math.nextafter(measured[figure], math.inf)})
    with pytest.raises(SystemExit, match=r"1 figure\(s\) below their least value"):
        dcbench.main(["cml_latch", "--out", str(tmp_path / "out")])
    assert f"FAIL {figure} " in capsys.readouterr().out


def test_main_bad_include(tmp_path, measured):
    bench = CASES / "bench_bad_include.sp"
    with pytest.raises(SystemExit, match="ngspice failed .*absent_models.lib"):
        dcbench.main(["cml_latch", "--bench", str(bench), "--out", str(tmp_path)])


def test_main_figure_named_error(tmp_path, capsys, measured):
    # the title and an echoed figure both contain the word, and neither is an ngspice error
    bench = tmp_path / "error_budget.sp"
    extra = 'let error_budget = swing_mv - 250\necho "error_budget = $&error_budget"\n.endc'
    bench.write_text(BENCH.read_text().replace(".endc", extra, 1))
    assert dcbench.main(["cml_latch", "--bench", str(bench), "--out", str(tmp_path / "out")]) is None
    assert "error_budget = " in capsys.readouterr().out
    assert "* error_budget at slow_rppd_bcs" in (tmp_path / "out" / "cml_latch" / "slow_rppd_bcs" / "run.sp").read_text()


# flip-flop: the least of its two latches

DFF_BENCH = ROOT / "benches" / "dff_dc.sp"
DFF_NETLIST = ROOT / "build" / "extracted" / "cml_dff.spice"
DFF_PARTS = {
    "tail_vds_master_v": 0.2, "tail_vds_slave_v": 0.21, "tail_master_ua": 94.0, "tail_slave_ua": 95.0,
    "swing_master_low_mv": 272.0, "swing_master_high_mv": 270.0, "swing_slave_low_mv": 271.0,
    "swing_slave_high_mv": 269.0, "cell_ua": 189.0,
}


def dff_figures(parts=DFF_PARTS):
    figures = dict(parts)
    for figure, names in dcbench.LATCH_FIGURES.items():
        figures[figure] = min(parts[name] for name in names)
    return figures


def test_dff_normal_output():
    figures = dcbench.parse_figures(case("dff_normal.out"))
    dcbench.latch_least(figures, dcbench.LATCH_FIGURES)
    dcbench.tail_split(figures)
    assert figures["tail_vds_v"] == figures["tail_vds_slave_v"] == 0.19961
    assert figures["tail_ua"] == figures["tail_slave_ua"] == 93.8396
    assert figures["swing_mv"] == 269.802
    assert all(verdicts(figures).values())


@pytest.mark.parametrize("figure", sorted(dcbench.LATCH_FIGURES))
def test_dff_least_of_latches_in_every_order(figure):
    names = dcbench.LATCH_FIGURES[figure]
    for lowest in names:
        parts = dict(DFF_PARTS, **{name: 300.0 + index for index, name in enumerate(names)})
        parts[lowest] = 100.0
        figures = dff_figures(parts)
        assert figures[figure] == 100.0
        dcbench.latch_least(figures, dcbench.LATCH_FIGURES)
        for other in names:
            if other != lowest:
                with pytest.raises(BenchError, match=f"{figure} = .* is not the least"):
                    dcbench.latch_least(dict(figures, **{figure: parts[other]}), dcbench.LATCH_FIGURES)


@pytest.mark.parametrize("figure", sorted(dcbench.LATCH_FIGURES))
def test_dff_least_judged_in_both_orders(figure):
    first, second = dcbench.LATCH_FIGURES[figure][:2]
    least = {"tail_vds_v": "tail_vds_v", "tail_ua": "tail_current_ua", "swing_mv": "swing_bcs_mv"}[figure]
    for low, high in ((first, second), (second, first)):
        parts = dict(DFF_PARTS, **{low: LEAST[least] - 1e-3, high: LEAST[least] + 50})
        figures = dff_figures(parts)
        dcbench.latch_least(figures, dcbench.LATCH_FIGURES)
        assert verdicts(figures)[figure] is False


@pytest.mark.parametrize("name", ["tail_vds_v", "tail_slave_ua", "swing_master_high_mv"])
def test_dff_least_missing_figure(name):
    figures = {key: value for key, value in dff_figures().items() if key != name}
    with pytest.raises(BenchError, match=f"did not print {name}"):
        dcbench.latch_least(figures, dcbench.LATCH_FIGURES)


def test_dff_split_just_inside():
    cell = 189.0
    inside = cell * (1 + dcbench.SPLIT_SHARE) * (1 - 1e-9)
    for master, slave in ((inside / 3, inside * 2 / 3), (inside * 2 / 3, inside / 3)):
        dcbench.tail_split(dict(DFF_PARTS, tail_master_ua=master, tail_slave_ua=slave, cell_ua=cell))
    dcbench.tail_split(dict(DFF_PARTS, tail_master_ua=94.0, tail_slave_ua=95.0, cell_ua=189.0))


@pytest.mark.parametrize("sign", [1, -1])
def test_dff_split_just_past(sign):
    cell = 189.0
    total = cell * (1 + sign * dcbench.SPLIT_SHARE * (1 + 1e-6))
    with pytest.raises(BenchError, match="load copies"):
        dcbench.tail_split(dict(DFF_PARTS, tail_master_ua=total / 2, tail_slave_ua=total / 2, cell_ua=cell))


def test_dff_split_without_cell_current():
    with pytest.raises(BenchError, match="load copies"):
        dcbench.tail_split(dict(DFF_PARTS, cell_ua=0.0))
    figures = {key: value for key, value in DFF_PARTS.items() if key != "cell_ua"}
    with pytest.raises(BenchError, match="did not print cell_ua"):
        dcbench.tail_split(figures)


@pytest.fixture(scope="module")
def dff_schematic(tmp_path_factory):
    from knurl import schematic

    return schematic.write("cml_dff", tmp_path_factory.mktemp("dff_schematic"))


def dff_netlist(kind, schematic_netlist):
    if kind == "schematic":
        return schematic_netlist
    assert DFF_NETLIST.is_file(), f"{DFF_NETLIST} is missing: run make extract"
    return DFF_NETLIST


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def dff_measured(request, tmp_path_factory, bcs, dff_schematic):
    netlist = dff_netlist(request.param, dff_schematic)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = ngspice.pdk_root()
    deck = dcbench.deck_text(DFF_BENCH, netlist, bcs, pdk_root, dcbench.spice_includes())
    return dcbench.run(deck, tmp_path_factory.mktemp("dff_bench"), pdk_root)


def test_dff_bench_least_and_split(dff_measured):
    dcbench.latch_least(dff_measured, dcbench.LATCH_FIGURES)
    dcbench.tail_split(dff_measured)


def test_dff_bench_against_the_latch(dff_measured, measured):
    # each latch of the flip-flop is the latch cell's circuit, and its master sees full-swing data
    assert dff_measured["tail_vds_master_v"] == pytest.approx(measured["tail_vds_v"], rel=0.05)
    assert dff_measured["tail_master_ua"] == pytest.approx(measured["tail_ua"], rel=0.05)
    assert dff_measured["swing_master_low_mv"] == pytest.approx(measured["swing_mv"], rel=0.05)

    # the transparent slave's data is the held master's swing, a little short of full, so its swing is
    # a little less; a holding latch steers its tail through the hold pair, which is wider than the
    # input pair, so it swings a little more than a transparent one
    transparent = dff_measured["swing_master_low_mv"]
    assert 0.95 * transparent < dff_measured["swing_slave_high_mv"] <= transparent
    for name in ("swing_slave_low_mv", "swing_master_high_mv"):
        assert transparent <= dff_measured[name] < 1.1 * transparent


def with_dff_least(monkeypatch, folder, values):
    """Point the bench at a copy of the specification with other least values for cml_dff."""
    text = cml_spec.SPEC.read_text()
    head, table = text.split("[least.cml_dff]\n", 1)
    for key, value in values.items():
        table, count = re.subn(rf"^{key} = .*$", f"{key} = {value!r}", table, count=1, flags=re.M)
        assert count == 1, key
    path = folder / "cml.toml"
    path.write_text(head + "[least.cml_dff]\n" + table)
    load = cml_spec.load
    monkeypatch.setattr(cml_spec, "load", lambda: load(path))


@pytest.fixture(scope="module")
def dff_schematic_measured(tmp_path_factory, bcs, dff_schematic):
    pdk_root = ngspice.pdk_root()
    deck = dcbench.deck_text(DFF_BENCH, dff_schematic, bcs, pdk_root, dcbench.spice_includes())
    return dcbench.run(deck, tmp_path_factory.mktemp("dff_bench"), pdk_root)


def dff_main(tmp_path, netlist, *extra):
    return dcbench.main(["cml_dff", "--netlist", str(netlist), "--out", str(tmp_path / "out"), *extra])


def test_dff_main_at_least(monkeypatch, tmp_path, capsys, dff_schematic, dff_schematic_measured):
    values = {key: dff_schematic_measured[figure] for figure, key in dcbench.LEAST_AT_CASE.items()}
    with_dff_least(monkeypatch, tmp_path, values)
    assert dff_main(tmp_path, dff_schematic) is None
    assert capsys.readouterr().out.count("  met ") == 3


@pytest.mark.parametrize("figure", sorted(dcbench.LEAST_AT_CASE))
def test_dff_main_just_above_least(monkeypatch, tmp_path, capsys, dff_schematic, dff_schematic_measured, figure):
    key = dcbench.LEAST_AT_CASE[figure]
    with_dff_least(monkeypatch, tmp_path, {key: math.nextafter(dff_schematic_measured[figure], math.inf)})
    with pytest.raises(SystemExit, match=r"1 figure\(s\) below their least value"):
        dff_main(tmp_path, dff_schematic)
    assert f"FAIL {figure} " in capsys.readouterr().out


def test_dff_main_missing_netlist(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="no netlist .*absent.spice"):
        dff_main(tmp_path, tmp_path / "absent.spice")
    monkeypatch.setattr(dcbench, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="no extracted netlist .*cml_dff.spice"):
        dcbench.main(["cml_dff", "--out", str(tmp_path / "out")])


@pytest.mark.parametrize("net", ["TM", "TS", "M", "M_N"])
def test_dff_main_netlist_without_an_internal_net(tmp_path, dff_schematic, net):
    netlist = tmp_path / "cml_dff.spice"
    renamed = re.sub(rf"(?<=\s){net}(?=\s)", f"{net}X", dff_schematic.read_text())
    netlist.write_text(renamed)
    with pytest.raises(SystemExit, match=f"has no net {net} in cml_dff"):
        dff_main(tmp_path, netlist)


def test_dff_main_bench_without_figures(tmp_path, dff_schematic):
    with pytest.raises(SystemExit, match="printed no figures"):
        dff_main(tmp_path, dff_schematic, "--bench", str(CASES / "dff_no_figure.sp"))


def test_dff_main_garbled_netlist(tmp_path):
    netlist = tmp_path / "cml_dff.spice"
    netlist.write_text("* cml_dff\n.subckt cml_dff D D_N CK CK_N Q Q_N VBN VDD VSS\nXMTM TM VBN VSS\n")
    with pytest.raises(SystemExit, match="dcbench: "):
        dff_main(tmp_path, netlist)
