import dataclasses
import json
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from knurl import dcbench, ngspice, pairs, rules as kit_rules, schematic, slicedeck, spec as cml_spec
from knurl.dcbench import BenchError

pytestmark = pytest.mark.usefixtures("shared_runs")

# independent runs go two at a time, one for each core of the CI machine
WORKERS = 2

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "latch_dc.sp"
REPLICA = ROOT / "benches" / "replica_bias.sp"
SCHEMATIC = ROOT / "cells" / "cml_latch.cdl"
NETLIST = ROOT / "build" / "extracted" / "cml_latch.spice"
LEAST = {"swing_mv": 250.0, "swing_bcs_mv": 250.0, "tail_vds_v": 0.15, "tail_current_ua": 90.0,
         "buffer_tail_vds_v": 0.2, "buffer_current_ua": 95.0, "lc_shift_mv": 120.0}
AT_LEAST = {"tail_vds_v": 0.15, "tail_ua": 90.0, "swing_mv": 250.0, "buffer_tail_vds_v": 0.2, "buffer_ua": 95.0,
            "lc_shift_mv": 120.0}


def case(name):
    return (CASES / name).read_text()


def test_normal_output():
    figures = dcbench.parse_figures(case("ngspice_normal.out"))
    assert figures == {"tail_vds_v": 0.212944, "tail_ua": 148.121, "tail_high_ua": 150.616, "swing_mv": 263.07,
                       "buffer_tail_vds_v": 0.303353, "buffer_ua": 143.679, "cell_ua": 291.8,
                       "lc_shift_high_mv": 139.312, "lc_shift_low_mv": 139.312, "lc_shift_mv": 139.312,
                       "lc_high_v": 0.940688}
    dcbench.least_of(figures, dcbench.LEAST_OF["cml_latch"])
    dcbench.supply_split(figures, dcbench.SUPPLY_PARTS["cml_latch"])
    assert all(verdicts(figures).values())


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


def verdicts(figures, least=LEAST, keys=dcbench.LEAST_AT_CASE):
    return {figure: met for figure, _, _, met in dcbench.judge(figures, least, keys)}


def test_judge_at_least():
    assert verdicts(AT_LEAST) == {figure: True for figure in dcbench.LEAST_AT_CASE}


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


@pytest.mark.parametrize("key", ["swing_bcs_mv", "buffer_tail_vds_v", "buffer_current_ua", "lc_shift_mv"])
def test_judge_missing_least(key):
    least = {name: value for name, value in LEAST.items() if name != key}
    with pytest.raises(BenchError, match=key):
        dcbench.judge(AT_LEAST, least)


def test_swing_least_follows_the_resistor_corner(bcs):
    slow = cml_spec.load().corner("slow_1p08V_125C")
    assert dcbench.least_keys(bcs) == dcbench.LEAST_AT_CASE
    assert dcbench.least_keys(slow) == dict(dcbench.LEAST_AT_CASE, swing_mv="swing_mv")

    # each least in turn just above the swing
    figures = dict(AT_LEAST, swing_mv=255.0)
    for below, above, met_at_slow in (("swing_bcs_mv", "swing_mv", False), ("swing_mv", "swing_bcs_mv", True)):
        least = dict(LEAST, **{below: 250.0, above: 260.0})
        assert verdicts(figures, least, dcbench.least_keys(slow))["swing_mv"] is met_at_slow
        assert verdicts(figures, least, dcbench.least_keys(bcs))["swing_mv"] is not met_at_slow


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
def latch_schematic(tmp_path_factory):
    return schematic.write("cml_latch", tmp_path_factory.mktemp("latch_schematic"))


@pytest.fixture(scope="module")
def dff_schematic(tmp_path_factory):
    return schematic.write("cml_dff", tmp_path_factory.mktemp("dff_schematic"))


# nets of the latch bench that the hand calculations need beside its own figures
PROBES = {"probe_vbn_v": "v(vbn)", "probe_cki_cross_v": "v(xcross.cki)", "probe_cki_n_cross_v": "v(xcross.cki_n)"}


def probed(bench, folder):
    """A copy of the bench that also prints the probes."""
    lines = "".join(f'let {name} = {value}\necho "{name} = $&{name}"\n' for name, value in PROBES.items())
    path = Path(folder) / bench.name
    path.write_text(bench.read_text().replace(".endc", lines + ".endc", 1))
    return path


@pytest.fixture(scope="module")
def measured(tmp_path_factory, bcs, latch_schematic):
    # a missing simulator fails the tests rather than skipping them
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = ngspice.pdk_root()
    folder = tmp_path_factory.mktemp("bench")
    deck = dcbench.deck_text(probed(BENCH, folder), latch_schematic, bcs, pdk_root, dcbench.spice_includes())
    return dcbench.run(deck, folder / "run", pdk_root)


def alone(corner, folder, title, lines, figures):
    """Figures of the operating point of a small deck at a corner, the replica bias included."""
    pdk_root = ngspice.pdk_root()
    deck = [f"* {title}"] + dcbench.header(corner, pdk_root) + [
        f".include {path.resolve()}" for path in dcbench.spice_includes()] + lines + [".control", "op"]
    for figure, value in figures.items():
        deck += [f"let {figure} = {value}", f'echo "{figure} = $&{figure}"']
    return dcbench.run("\n".join(deck + [".endc", ".end", ""]), folder, pdk_root)


def drawn_load():
    """Width and length of the drawn rppd load at the point of [bias]."""
    return pairs.load_size(pairs.point(), kit_rules.load())


def load_resistance(corner, folder, volts):
    width, length = drawn_load()
    lines = [f"Vload top 0 {volts}", f"Xload top 0 0 rppd w={width:g}u l={length:g}u"]
    return alone(corner, folder, "rppd load alone", lines, {"load_ohm": "-v(top) / i(vload)"})["load_ohm"]


def test_latch_bench_least_and_split(measured):
    dcbench.least_of(measured, dcbench.LEAST_OF["cml_latch"])
    dcbench.supply_split(measured, dcbench.SUPPLY_PARTS["cml_latch"])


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


def model(name):
    """Model and sizes of one device of the latch's schematic, as an ngspice call takes them."""
    words = device(SCHEMATIC, name)
    return " ".join(word for word in words[5:] if word.lower() != "m=1")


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
    swing = cml_spec.load().target_swing_mv / 1000
    clock = measured["probe_cki_cross_v"]
    assert clock == pytest.approx(measured["probe_cki_n_cross_v"], abs=1e-6)

    # half circuit at the crossing: each clock device and the data device above it carry half the
    # tail current, so the tail sits one clock Vgs below the level that the buffer gives both clock pairs
    lines = [f"Vout out 0 {bcs.vdd - swing / 2}", f"Vdata data 0 {bcs.vdd}", f"Vclock clock 0 {clock}",
             f"Xdata out data middle 0 {model('MD')}", f"Xclock middle clock tail 0 {model('MCK')}",
             f"Itail tail 0 {measured['tail_ua'] / 2}u"]
    expected = alone(bcs, tmp_path / "half", "half latch at the clock crossing", lines, {"tail_v": "v(tail)"})["tail_v"]
    assert 0.1 < expected < 0.4
    assert measured["tail_vds_v"] == pytest.approx(expected, rel=0.05)


def test_buffer_tail_voltage_matches_half_circuit(tmp_path, bcs, measured):
    # half buffer at the L1 crossing, its drain at the level of the crossing clock pairs
    swing = cml_spec.load().target_swing_mv / 1000
    lines = [f"Vout out 0 {measured['probe_cki_cross_v']}", f"Vclock clock 0 {bcs.vdd - swing / 2}",
             f"Xon out clock tail 0 {model('MB')}", f"Itail tail 0 {measured['buffer_ua'] / 2}u"]
    expected = alone(bcs, tmp_path / "half", "half buffer at the clock crossing", lines, {"tail_v": "v(tail)"})["tail_v"]
    assert 0.2 < expected < 0.5
    assert measured["buffer_tail_vds_v"] == pytest.approx(expected, rel=0.02)


def test_buffer_current_matches_its_tail_alone(tmp_path, bcs, measured):
    # the buffer's tail device alone at the bench's VBN and tail voltage must sink what the common-mode
    # resistors carry
    lines = [f"Vgate gate 0 {measured['probe_vbn_v']}", f"Vdrain drain 0 {measured['buffer_tail_vds_v']}",
             f"Xtail drain gate 0 0 {model('MTB')}"]
    alone_ua = alone(bcs, tmp_path / "tail", "buffer tail alone", lines, {"tail_ua": "-i(vdrain) * 1e6"})["tail_ua"]
    assert measured["buffer_ua"] == pytest.approx(alone_ua, rel=0.01)


REPLICA_FIGURES = {
    "replica_tail_ua": "i(vtail) * 1e6",
    "buffer_copy_ua": "(i(vleft) + i(vright)) * 1e6",
    "regulation_mv": "(v(xbias.rd) - v(xbias.ref)) * 1e3",
    "vbn_v": "v(vbn)",
    "ckh_shift_mv": "(v(vdd) - v(xbias.ckh)) * 1e3",
}


def replica(corner, folder):
    """The replica bias alone, its tail and its buffer copy's common-mode resistors read from copies."""
    resistor = " ".join(device(SCHEMATIC, "RCL")[4:])
    lines = ["Vdd vdd 0 {vdd}", "Xbias vdd vbn 0 replica_bias",
             "Vtail copy tailcopy 0", "Etail copy 0 xbias.rt 0 1", f"Xtail tailcopy vbn 0 0 {model('MT')}",
             "Vleft vdd left 0", f"Xleft left leftfoot 0 {resistor}", "Eleft leftfoot 0 xbias.ckh 0 1",
             "Vright vdd right 0", f"Xright right rightfoot 0 {resistor}", "Eright rightfoot 0 xbias.ckh 0 1"]
    return alone(corner, folder, "replica bias alone", lines, REPLICA_FIGURES)


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C", "slow_rppd_bcs"])
def test_replica_tail_carries_i0(tmp_path, name):
    figures = replica(cml_spec.load().corner(name), tmp_path)
    assert figures["replica_tail_ua"] == pytest.approx(cml_spec.load().i0_ua, rel=1e-3)

    # the regulator's gain of 10 leaves the input device's drain about 25 mV under the on-side output
    # level, and Iref sets the replica's current whatever that level
    assert 0.2 < figures["vbn_v"] < 1.0
    assert -40 < figures["regulation_mv"] < 0
    assert figures["buffer_copy_ua"] == pytest.approx(cml_spec.load().i0_ua, rel=0.05)


def test_lc_shift_against_the_replica(tmp_path, bcs, measured):
    # the cell's off output sits a little under the common-mode node that the replica's clock device
    # takes, by the current that the off device still conducts through one load
    copy = replica(bcs, tmp_path)["ckh_shift_mv"]
    for name in ("lc_shift_high_mv", "lc_shift_low_mv", "lc_shift_mv"):
        assert copy < measured[name] < copy + 20, name
    assert measured["lc_high_v"] == pytest.approx(bcs.vdd - measured["lc_shift_mv"] / 1e3, abs=1e-6)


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

def with_least(monkeypatch, folder, values, cell="cml_latch"):
    """Point the bench at a copy of the specification with other least values for one cell."""
    text = cml_spec.SPEC.read_text()
    head, table = text.split(f"[least.{cell}]\n", 1)
    for key, value in values.items():
        table, count = re.subn(rf"^{key} = .*$", f"{key} = {value!r}", table, count=1, flags=re.M)
        assert count == 1, key
    path = folder / "cml.toml"
    path.write_text(head + f"[least.{cell}]\n" + table)
    load = cml_spec.load
    monkeypatch.setattr(cml_spec, "load", lambda: load(path))


def latch_main(tmp_path, netlist, *extra):
    return dcbench.main(["cml_latch", "--netlist", str(netlist), "--out", str(tmp_path / "out"), *extra])


def test_main_unknown_cell(tmp_path):
    with pytest.raises(SystemExit, match="spec has no least values for cml_nocell"):
        dcbench.main(["cml_nocell", "--out", str(tmp_path)])


def test_main_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setattr(dcbench, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="no extracted netlist .*cml_latch.spice"):
        dcbench.main(["cml_latch", "--out", str(tmp_path / "out")])


def test_main_at_least(monkeypatch, tmp_path, capsys, latch_schematic, measured):
    with_least(monkeypatch, tmp_path, {key: measured[figure] for figure, key in dcbench.LEAST_AT_CASE.items()})
    assert latch_main(tmp_path, latch_schematic, "--case", "slow_rppd_bcs") is None
    assert capsys.readouterr().out.count("  met ") == len(dcbench.LEAST_AT_CASE)


@pytest.mark.parametrize("figure", sorted(dcbench.LEAST_AT_CASE))
def test_main_just_above_least(monkeypatch, tmp_path, capsys, latch_schematic, measured, figure):
    key = dcbench.LEAST_AT_CASE[figure]
    with_least(monkeypatch, tmp_path, {key: math.nextafter(measured[figure], math.inf)})
    with pytest.raises(SystemExit, match=r"1 figure\(s\) below their least value"):
        latch_main(tmp_path, latch_schematic, "--case", "slow_rppd_bcs")
    assert f"FAIL {figure} " in capsys.readouterr().out


def test_main_at_a_named_corner(monkeypatch, tmp_path, capsys, latch_schematic):
    # at slow the swing is judged against swing_mv, set here just above any swing, and not swing_bcs_mv
    with_least(monkeypatch, tmp_path, {"swing_mv": 1000.0, "swing_bcs_mv": 1.0})
    with pytest.raises(SystemExit, match=r"1 figure\(s\) below their least value"):
        latch_main(tmp_path, latch_schematic, "--case", "slow_1p08V_125C")
    out = capsys.readouterr().out
    assert "cml_latch latch_dc at slow_1p08V_125C: " in out
    assert "FAIL swing_mv " in out and "(least 1000)" in out
    assert "slow_rppd_bcs" not in out


# every corner and the DC case, each written to its own result

CASE_NAMES = ["typ_1p20V_25C", "slow_1p08V_125C", "slow_rppd_bcs"]


def test_cases_by_default():
    spec = cml_spec.load()
    assert [case.name for case in dcbench.cases_of(spec)] == CASE_NAMES
    assert [case.name for case in dcbench.cases_of(spec, ["slow_rppd_bcs", "typ_1p20V_25C"])] == \
        ["slow_rppd_bcs", "typ_1p20V_25C"]
    with pytest.raises(BenchError, match=r"no \[\[dc_case\]\] entries"):
        dcbench.cases_of(dataclasses.replace(spec, dc_cases=()))


def result(tmp_path, cell, case):
    return json.loads((tmp_path / "out" / cell / f"{case}.json").read_text())


@pytest.mark.parametrize("high, low, failed", [("swing_mv", "swing_bcs_mv", 2), ("swing_bcs_mv", "swing_mv", 1)])
def test_main_every_case(monkeypatch, tmp_path, capsys, latch_schematic, high, low, failed):
    # the corners judge the swing against swing_mv and the DC case against swing_bcs_mv, each least
    # in turn above any swing
    with_least(monkeypatch, tmp_path, {high: 1000.0, low: 1.0})
    with pytest.raises(SystemExit, match=rf"{failed} figure\(s\) below their least value"):
        latch_main(tmp_path, latch_schematic)
    out = capsys.readouterr().out
    assert [line.split(": ")[0] for line in out.splitlines() if not line.startswith(" ")] == \
        [f"cml_latch latch_dc at {name}" for name in CASE_NAMES]
    assert out.count("FAIL ") == failed and out.count("(least 1000)") == failed

    for name in CASE_NAMES:
        written = result(tmp_path, "cml_latch", name)
        printed = dcbench.parse_figures((tmp_path / "out" / "cml_latch" / name / "run.log").read_text())
        assert (written["cell"], written["case"], written["figures"]) == ("cml_latch", name, printed)
        assert written["generated_by"].startswith("knurl/dcbench.py")
        judged = written["judged"]
        assert set(judged) == set(dcbench.LEAST_AT_CASE)
        swing_fails = (name == "slow_rppd_bcs") == (high == "swing_bcs_mv")
        assert judged["swing_mv"]["met"] is not swing_fails
        assert judged["swing_mv"]["least"] == (1000.0 if swing_fails else 1.0)
        assert all(entry["met"] for figure, entry in judged.items() if figure != "swing_mv")


def test_main_result_matches_the_bench(tmp_path, latch_schematic, measured):
    assert latch_main(tmp_path, latch_schematic, "--case", "slow_rppd_bcs") is None
    written = result(tmp_path, "cml_latch", "slow_rppd_bcs")["figures"]
    for name in ("buffer_ua", "cell_ua", "tail_ua", "swing_mv"):
        assert written[name] == pytest.approx(measured[name], rel=1e-6), name


def test_main_failed_run_leaves_no_result(tmp_path, latch_schematic):
    # the first case fails, and no case keeps the result of an earlier run
    stale = [tmp_path / "out" / "cml_latch" / f"{name}.json" for name in CASE_NAMES]
    stale[0].parent.mkdir(parents=True)
    for path in stale:
        path.write_text('{"figures": {"buffer_ua": 1.0}}')
    bench = tmp_path / "silent.sp"
    bench.write_text("* latch bench that prints no figure\nVdd vdd 0 {vdd}\nRload vdd 0 1k\n"
                     ".control\nop\n.endc\n.end\n")
    with pytest.raises(SystemExit, match="printed no figures"):
        latch_main(tmp_path, latch_schematic, "--bench", str(bench))
    assert not any(path.exists() for path in stale)


def test_buffer_share_matches_hand_calculation(measured, dff_measured):
    # each latch and the buffer draw about I0 and buffer_share times I0, so the buffer takes
    # share / (1 + share) of the latch and share / (2 + share) of the flip-flop
    share = pairs.point().buffer_share
    assert measured["buffer_ua"] / measured["cell_ua"] == pytest.approx(share / (1 + share), rel=0.05)
    assert dff_measured["buffer_ua"] / dff_measured["cell_ua"] == pytest.approx(share / (2 + share), rel=0.05)


def test_main_unknown_case(tmp_path, latch_schematic):
    with pytest.raises(SystemExit, match="no corner or DC case named fast_1p32V_m40C"):
        latch_main(tmp_path, latch_schematic, "--case", "fast_1p32V_m40C")


@pytest.mark.parametrize("net", dcbench.INTERNAL_NETS["cml_latch"])
def test_main_netlist_without_an_internal_net(tmp_path, latch_schematic, net):
    netlist = tmp_path / "cml_latch.spice"
    netlist.write_text(re.sub(rf"(?<=\s){net}(?=\s)", f"{net}X", latch_schematic.read_text()))
    with pytest.raises(SystemExit, match=f"has no net {net} in cml_latch"):
        latch_main(tmp_path, netlist)


def test_main_bad_include(tmp_path, latch_schematic):
    bench = CASES / "bench_bad_include.sp"
    with pytest.raises(SystemExit, match="ngspice failed .*absent_models.lib"):
        latch_main(tmp_path, latch_schematic, "--bench", str(bench))


def test_main_figure_named_error(tmp_path, capsys, latch_schematic):
    # the title and an echoed figure both contain the word, and neither is an ngspice error
    bench = tmp_path / "error_budget.sp"
    extra = 'let error_budget = swing_mv - 250\necho "error_budget = $&error_budget"\n.endc'
    bench.write_text(BENCH.read_text().replace(".endc", extra, 1))
    assert latch_main(tmp_path, latch_schematic, "--bench", str(bench), "--case", "slow_rppd_bcs") is None
    assert "error_budget = " in capsys.readouterr().out
    assert "* error_budget at slow_rppd_bcs" in (tmp_path / "out" / "cml_latch" / "slow_rppd_bcs" / "run.sp").read_text()


def test_main_supply_split_missed(tmp_path, latch_schematic):
    # a bench whose copies miss one common-mode resistor reads half the buffer's current
    bench = tmp_path / "latch_dc.sp"
    bench.write_text(BENCH.read_text().replace("(i(vcl) + i(vcr))", "i(vcl)", 1))
    with pytest.raises(SystemExit, match="tail_ua \\+ buffer_ua add up to .* the resistor copies"):
        latch_main(tmp_path, latch_schematic, "--bench", str(bench))


# least of parts and the supply split

@pytest.mark.parametrize("cell, figure", [(cell, figure) for cell, parts in dcbench.LEAST_OF.items() for figure in parts])
def test_least_of_parts_in_every_order(cell, figure):
    names = dcbench.LEAST_OF[cell][figure]
    for lowest in names:
        parts = {name: 300.0 + index for index, name in enumerate(names)}
        parts[lowest] = 100.0
        figures = dict(parts, **{figure: 100.0})
        dcbench.least_of(figures, {figure: names})
        for other in names:
            if other != lowest:
                with pytest.raises(BenchError, match=f"{figure} = .* is not the least"):
                    dcbench.least_of(dict(figures, **{figure: parts[other]}), {figure: names})


@pytest.mark.parametrize("cell", sorted(dcbench.SUPPLY_PARTS))
def test_supply_split_just_inside(cell):
    parts = dcbench.SUPPLY_PARTS[cell]
    cell_ua = 300.0
    for sign in (1, -1):
        inside = cell_ua * (1 + sign * dcbench.SPLIT_SHARE * (1 - 1e-6))
        # the largest share on each part in turn
        for large in parts:
            figures = {name: inside * (0.6 if name == large else 0.4 / (len(parts) - 1)) for name in parts}
            dcbench.supply_split(dict(figures, cell_ua=cell_ua), parts)


@pytest.mark.parametrize("cell", sorted(dcbench.SUPPLY_PARTS))
@pytest.mark.parametrize("sign", [1, -1])
def test_supply_split_just_past(cell, sign):
    parts = dcbench.SUPPLY_PARTS[cell]
    cell_ua = 300.0
    total = cell_ua * (1 + sign * dcbench.SPLIT_SHARE * (1 + 1e-6))
    with pytest.raises(BenchError, match="resistor copies"):
        dcbench.supply_split(dict({name: total / len(parts) for name in parts}, cell_ua=cell_ua), parts)


@pytest.mark.parametrize("cell", sorted(dcbench.SUPPLY_PARTS))
def test_supply_split_missing_part(cell):
    parts = dcbench.SUPPLY_PARTS[cell]
    figures = dict({name: 100.0 for name in parts}, cell_ua=100.0 * len(parts))
    dcbench.supply_split(figures, parts)
    with pytest.raises(BenchError, match="resistor copies"):
        dcbench.supply_split(dict(figures, cell_ua=0.0), parts)
    for name in parts + ("cell_ua",):
        with pytest.raises(BenchError, match=f"did not print {name}"):
            dcbench.supply_split({key: value for key, value in figures.items() if key != name}, parts)


# flip-flop: the least of its two latches

DFF_BENCH = ROOT / "benches" / "dff_dc.sp"
DFF_PARTS = {
    "tail_vds_master_v": 0.2, "tail_vds_slave_v": 0.21, "tail_master_ua": 145.0, "tail_slave_ua": 146.0,
    "swing_master_low_mv": 272.0, "swing_master_high_mv": 270.0, "swing_slave_low_mv": 271.0,
    "swing_slave_high_mv": 269.0, "buffer_tail_vds_v": 0.3, "buffer_ua": 144.0, "lc_shift_high_mv": 140.0,
    "lc_shift_low_mv": 141.0, "cell_ua": 435.0,
}


def dff_figures(parts=DFF_PARTS):
    figures = dict(parts)
    for figure, names in dcbench.LEAST_OF["cml_dff"].items():
        figures[figure] = min(parts[name] for name in names)
    return figures


def test_dff_normal_output():
    figures = dcbench.parse_figures(case("dff_normal.out"))
    dcbench.least_of(figures, dcbench.LEAST_OF["cml_dff"])
    dcbench.supply_split(figures, dcbench.SUPPLY_PARTS["cml_dff"])
    assert figures["tail_vds_v"] == figures["tail_vds_slave_v"] == 0.212869
    assert figures["tail_ua"] == figures["tail_slave_ua"] == 148.111
    assert figures["swing_mv"] == figures["swing_slave_high_mv"] == 255.397
    assert figures["buffer_tail_vds_v"] == 0.303353 and figures["buffer_ua"] == 143.679
    assert figures["lc_shift_mv"] == 139.311
    assert all(verdicts(figures).values())


@pytest.mark.parametrize("figure", sorted(dcbench.LEAST_OF["cml_dff"]))
def test_dff_least_judged_in_both_orders(figure):
    first, second = dcbench.LEAST_OF["cml_dff"][figure][:2]
    least = LEAST[dcbench.LEAST_AT_CASE[figure]]
    for low, high in ((first, second), (second, first)):
        parts = dict(DFF_PARTS, **{low: least - 1e-3, high: least + 50})
        figures = dff_figures(parts)
        dcbench.least_of(figures, dcbench.LEAST_OF["cml_dff"])
        result = verdicts(figures)
        assert result.pop(figure) is False
        assert all(result.values())


@pytest.mark.parametrize("name", ["tail_vds_v", "tail_slave_ua", "swing_master_high_mv", "lc_shift_low_mv"])
def test_dff_least_missing_figure(name):
    figures = {key: value for key, value in dff_figures().items() if key != name}
    with pytest.raises(BenchError, match=f"did not print {name}"):
        dcbench.least_of(figures, dcbench.LEAST_OF["cml_dff"])


@pytest.fixture(scope="module")
def dff_benches(tmp_path_factory, bcs, dff_schematic, merged):
    """The bench on the schematic and on the extraction, run at once."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = ngspice.pdk_root()
    netlists = {"schematic": dff_schematic, "extracted": merged("cml_dff")}
    decks = {kind: dcbench.deck_text(DFF_BENCH, netlist, bcs, pdk_root, dcbench.spice_includes())
             for kind, netlist in netlists.items()}
    folders = {kind: tmp_path_factory.mktemp("dff_bench") for kind in netlists}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {kind: pool.submit(dcbench.run, deck, folders[kind], pdk_root) for kind, deck in decks.items()}
        return {kind: run.result() for kind, run in runs.items()}


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def dff_measured(request, dff_benches):
    return dff_benches[request.param]


def test_dff_bench_least_and_split(dff_measured):
    dcbench.least_of(dff_measured, dcbench.LEAST_OF["cml_dff"])
    dcbench.supply_split(dff_measured, dcbench.SUPPLY_PARTS["cml_dff"])


def test_dff_bench_against_the_latch(dff_measured, measured):
    # each latch of the flip-flop is the latch cell's circuit, and its master sees full-swing data
    assert dff_measured["tail_vds_master_v"] == pytest.approx(measured["tail_vds_v"], rel=0.05)
    assert dff_measured["tail_master_ua"] == pytest.approx(measured["tail_ua"], rel=0.05)
    assert dff_measured["swing_master_low_mv"] == pytest.approx(measured["swing_mv"], rel=0.05)

    # the buffer is the latch cell's buffer at the same levels, driving twice the clock pairs' gates only
    for name in ("buffer_tail_vds_v", "buffer_ua", "lc_shift_high_mv", "lc_shift_low_mv"):
        assert dff_measured[name] == pytest.approx(measured[name], rel=0.01), name

    # the transparent slave's data is the held master's swing, a little short of full, so its swing is
    # a little less; a holding latch steers its tail through the hold pair, which is wider than the
    # input pair, so it swings a little more than a transparent one
    transparent = dff_measured["swing_master_low_mv"]
    assert 0.95 * transparent < dff_measured["swing_slave_high_mv"] <= transparent
    for name in ("swing_slave_low_mv", "swing_master_high_mv"):
        assert transparent <= dff_measured[name] < 1.1 * transparent


def dff_main(tmp_path, netlist, *extra):
    return dcbench.main(["cml_dff", "--netlist", str(netlist), "--out", str(tmp_path / "out"), *extra])


def test_dff_main_at_least(monkeypatch, tmp_path, capsys, dff_schematic, dff_measured):
    values = {key: dff_measured[figure] for figure, key in dcbench.LEAST_AT_CASE.items()}
    with_least(monkeypatch, tmp_path, values, "cml_dff")
    assert dff_main(tmp_path, dff_schematic, "--case", "slow_rppd_bcs") is None
    assert capsys.readouterr().out.count("  met ") == len(dcbench.LEAST_AT_CASE)


@pytest.mark.parametrize("figure", sorted(dcbench.LEAST_AT_CASE))
def test_dff_main_just_above_least(monkeypatch, tmp_path, capsys, dff_schematic, dff_measured, figure):
    key = dcbench.LEAST_AT_CASE[figure]
    with_least(monkeypatch, tmp_path, {key: math.nextafter(dff_measured[figure], math.inf)}, "cml_dff")
    with pytest.raises(SystemExit, match=r"1 figure\(s\) below their least value"):
        dff_main(tmp_path, dff_schematic, "--case", "slow_rppd_bcs")
    assert f"FAIL {figure} " in capsys.readouterr().out


def test_dff_main_missing_netlist(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="no netlist .*absent.spice"):
        dff_main(tmp_path, tmp_path / "absent.spice")
    monkeypatch.setattr(dcbench, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="no extracted netlist .*cml_dff.spice"):
        dcbench.main(["cml_dff", "--out", str(tmp_path / "out")])


@pytest.mark.parametrize("net", dcbench.INTERNAL_NETS["cml_dff"])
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


@pytest.fixture(scope="module")
def latch_extracted(tmp_path_factory, bcs, merged):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = ngspice.pdk_root()
    deck = dcbench.deck_text(BENCH, merged("cml_latch"), bcs, pdk_root, dcbench.spice_includes())
    return dcbench.run(deck, tmp_path_factory.mktemp("latch_extracted"), pdk_root)


def test_latch_bench_on_the_extraction(latch_extracted, measured):
    dcbench.least_of(latch_extracted, dcbench.LEAST_OF["cml_latch"])
    dcbench.supply_split(latch_extracted, dcbench.SUPPLY_PARTS["cml_latch"])
    # the drawn cell's DC figures are the schematic's, wiring adding no DC path
    for name in ("tail_vds_v", "tail_ua", "buffer_ua", "lc_shift_mv"):
        assert latch_extracted[name] == pytest.approx(measured[name], rel=0.02)


# flip-flop with the merged AND: the least of its two latches in every state of A and B

DFFAND_BENCH = ROOT / "benches" / "dffand_dc.sp"
ZERO_STATES = ("a0b1", "a1b0", "a0b0")
CLOCKS = ("high", "low")
MASTER_ONE = tuple(f"swing_master_a1b1_{clock}_mv" for clock in CLOCKS)
MASTER_ZERO = tuple(f"swing_master_{state}_{clock}_mv" for state in ZERO_STATES for clock in CLOCKS)
SLAVE = tuple(f"swing_slave_{state}_{clock}_mv" for state in ("a1b1",) + ZERO_STATES for clock in CLOCKS)
DFFAND_PARTS = {
    "tail_vds_master_v": 0.2, "tail_vds_slave_v": 0.21, "tail_master_ua": 145.0, "tail_slave_ua": 146.0,
    "buffer_tail_vds_v": 0.3, "buffer_ua": 144.0, "lc_shift_high_mv": 140.0, "lc_shift_low_mv": 141.0,
    "cell_ua": 435.0, **{name: 270.0 + index for index, name in enumerate(MASTER_ONE + MASTER_ZERO + SLAVE)},
}


def dffand_figures(parts=DFFAND_PARTS):
    # the swing groups come before the swing that is their least
    figures = dict(parts)
    for figure, names in dcbench.LEAST_OF["cml_dffand"].items():
        figures[figure] = min(figures[name] for name in names)
    return figures


def test_dffand_swing_groups():
    groups = dcbench.LEAST_OF["cml_dffand"]
    assert sorted(groups["swing_one_mv"]) == sorted(MASTER_ONE)
    assert sorted(groups["swing_zero_mv"]) == sorted(MASTER_ZERO)
    assert sorted(groups["swing_slave_mv"]) == sorted(SLAVE)
    assert sorted(groups["swing_mv"]) == ["swing_one_mv", "swing_slave_mv", "swing_zero_mv"]
    assert dcbench.SUPPLY_PARTS["cml_dffand"] == dcbench.SUPPLY_PARTS["cml_dff"]


def test_dffand_bench_prints_every_part():
    printed = re.findall(r'^echo "(\w+) = \$&\1"$', DFFAND_BENCH.read_text(), re.M)
    assert len(printed) == len(set(printed))
    needed = set(dcbench.LEAST_AT_CASE) | set(dcbench.SUPPLY_PARTS["cml_dffand"]) | {"cell_ua"}
    for figure, names in dcbench.LEAST_OF["cml_dffand"].items():
        needed |= {figure, *names}
    assert needed <= set(printed)


def test_dffand_normal_output():
    figures = dcbench.parse_figures(case("dffand_normal.out"))
    dcbench.least_of(figures, dcbench.LEAST_OF["cml_dffand"])
    dcbench.supply_split(figures, dcbench.SUPPLY_PARTS["cml_dffand"])
    assert figures["tail_vds_v"] == figures["tail_vds_slave_v"] == 0.214493
    assert figures["tail_ua"] == figures["tail_slave_ua"] == 148.334
    assert figures["swing_one_mv"] == figures["swing_master_a1b1_low_mv"] == 255.743
    assert figures["swing_zero_mv"] == figures["swing_master_a0b1_low_mv"] == 274.655
    assert figures["swing_mv"] == figures["swing_slave_mv"] == figures["swing_slave_a1b1_high_mv"] == 255.721
    assert figures["buffer_tail_vds_v"] == 0.30349 and figures["buffer_ua"] == 143.695
    assert figures["lc_shift_mv"] == 139.141
    assert all(verdicts(figures).values())


# pairs of parts of one judged figure, across the groups of the swing as well as within them
DFFAND_RIVALS = [
    ("tail_vds_v", "tail_vds_master_v", "tail_vds_slave_v"),
    ("tail_ua", "tail_master_ua", "tail_slave_ua"),
    ("swing_mv", "swing_master_a1b1_low_mv", "swing_master_a1b1_high_mv"),
    ("swing_mv", "swing_master_a1b1_low_mv", "swing_master_a1b0_low_mv"),
    ("swing_mv", "swing_master_a0b1_low_mv", "swing_master_a0b0_high_mv"),
    ("swing_mv", "swing_master_a1b1_high_mv", "swing_slave_a0b0_low_mv"),
    ("swing_mv", "swing_master_a1b0_low_mv", "swing_slave_a1b1_high_mv"),
    ("lc_shift_mv", "lc_shift_high_mv", "lc_shift_low_mv"),
]


@pytest.mark.parametrize("figure, first, second", DFFAND_RIVALS)
def test_dffand_least_judged_in_both_orders(figure, first, second):
    least = LEAST[dcbench.LEAST_AT_CASE[figure]]
    for low, high in ((first, second), (second, first)):
        parts = dict(DFFAND_PARTS, **{low: least - 1e-3, high: least + 50})
        figures = dffand_figures(parts)
        dcbench.least_of(figures, dcbench.LEAST_OF["cml_dffand"])
        assert figures[figure] == least - 1e-3
        result = verdicts(figures)
        assert result.pop(figure) is False
        assert all(result.values())


@pytest.mark.parametrize("group", ["swing_one_mv", "swing_zero_mv", "swing_slave_mv"])
def test_dffand_swing_group_not_its_least(group):
    # the group is printed above its least while the swing is the least of the groups as printed
    figures = dffand_figures()
    figures[group] += 10.0
    figures["swing_mv"] = min(figures[name] for name in dcbench.LEAST_OF["cml_dffand"]["swing_mv"])
    with pytest.raises(BenchError, match=f"{group} = .* is not the least"):
        dcbench.least_of(figures, dcbench.LEAST_OF["cml_dffand"])


@pytest.mark.parametrize("name", ["tail_vds_v", "tail_slave_ua", "swing_master_a0b0_low_mv", "swing_zero_mv",
                                  "swing_slave_a1b0_high_mv", "lc_shift_low_mv"])
def test_dffand_least_missing_figure(name):
    figures = {key: value for key, value in dffand_figures().items() if key != name}
    with pytest.raises(BenchError, match=f"did not print {name}"):
        dcbench.least_of(figures, dcbench.LEAST_OF["cml_dffand"])


@pytest.fixture(scope="module")
def dffand_schematic(tmp_path_factory):
    return schematic.write("cml_dffand", tmp_path_factory.mktemp("dffand_schematic"))


def dffand_run(netlist, corner, folder, bench=DFFAND_BENCH):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = ngspice.pdk_root()
    deck = dcbench.deck_text(bench, netlist, corner, pdk_root, dcbench.spice_includes())
    return dcbench.run(deck, folder, pdk_root)


@pytest.fixture(scope="module")
def dffand_runs(tmp_path_factory, bcs, dffand_schematic, merged):
    """The bench on the schematic and on the extraction, and the sizing deck's merged-AND master,
    two at a time."""
    netlists = {"schematic": dffand_schematic, "extracted": merged("cml_dffand")}
    folders = {kind: tmp_path_factory.mktemp("dffand_bench") for kind in netlists}
    master = tmp_path_factory.mktemp("and_dc")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {kind: pool.submit(dffand_run, netlist, bcs, folders[kind]) for kind, netlist in netlists.items()}
        runs["master"] = pool.submit(slicedeck.and_dc, slicedeck.drawn_point(), "slow_rppd_bcs", master)
        return {kind: run.result() for kind, run in runs.items()}


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def dffand_measured(request, dffand_runs):
    return dffand_runs[request.param]


def test_dffand_bench_least_and_split(dffand_measured):
    dcbench.least_of(dffand_measured, dcbench.LEAST_OF["cml_dffand"])
    dcbench.supply_split(dffand_measured, dcbench.SUPPLY_PARTS["cml_dffand"])

    # every swing is taken in the sense of A·B, so each is positive in a good cell
    for name in MASTER_ONE + MASTER_ZERO + SLAVE:
        assert dffand_measured[name] > 200, name


@pytest.fixture(scope="module")
def and_master(dffand_runs):
    return dffand_runs["master"]


def test_dffand_master_against_the_sizing_deck(dffand_measured, and_master):
    # The sizing search's deck of the merged-AND master alone, at the drawn point, has its own clock
    # buffer and replica bias. It takes the output with the master tracking, A·B = 1 as M above M_N
    # and A = 1, B = 0 as M below it.
    assert and_master["and_high_mv"] > 200 and and_master["and_low_mv"] < -200
    assert dffand_measured["swing_master_a1b1_low_mv"] == pytest.approx(and_master["and_high_mv"], rel=0.03)
    assert dffand_measured["swing_master_a1b0_low_mv"] == pytest.approx(-and_master["and_low_mv"], rel=0.03)
    assert dffand_measured["tail_vds_master_v"] == pytest.approx(and_master["tail_vds_v"], rel=0.03)
    assert dffand_measured["tail_master_ua"] == pytest.approx(and_master["tail_ua"], rel=0.02)


def test_dffand_bench_against_the_dff(dffand_measured, dff_measured):
    # buffer and slave are those of cml_dff, and the master holds through the same hold pair and loads
    for name in ("buffer_tail_vds_v", "buffer_ua", "lc_shift_mv", "tail_vds_slave_v", "tail_slave_ua",
                 "tail_master_ua"):
        assert dffand_measured[name] == pytest.approx(dff_measured[name], rel=0.01), name
    for state in ("a1b1",) + ZERO_STATES:
        assert dffand_measured[f"swing_master_{state}_high_mv"] == \
            pytest.approx(dff_measured["swing_master_high_mv"], rel=0.02), state
        assert dffand_measured[f"swing_slave_{state}_low_mv"] == \
            pytest.approx(dff_measured["swing_slave_low_mv"], rel=0.02), state
        assert dffand_measured[f"swing_slave_{state}_high_mv"] == \
            pytest.approx(dff_measured["swing_slave_high_mv"], rel=0.02), state

    # no state of the master swings much past the holding master of cml_dff, so a doubled reading fails
    for name in MASTER_ONE + MASTER_ZERO:
        assert dffand_measured[name] < 1.05 * dff_measured["swing_master_high_mv"], name

    # with B at L1 the B_N device still conducts a little while B is high, so A·B = 1 swings least
    # of the tracking master's states
    assert dffand_measured["swing_one_mv"] == dffand_measured["swing_master_a1b1_low_mv"]
    assert dffand_measured["swing_one_mv"] < dffand_measured["swing_zero_mv"]


def dffand_main(tmp_path, netlist, *extra):
    return dcbench.main(["cml_dffand", "--netlist", str(netlist), "--out", str(tmp_path / "out"), *extra])


def test_dffand_main_at_least(monkeypatch, tmp_path, capsys, dffand_schematic, dffand_measured):
    values = {key: dffand_measured[figure] for figure, key in dcbench.LEAST_AT_CASE.items()}
    with_least(monkeypatch, tmp_path, values, "cml_dffand")
    assert dffand_main(tmp_path, dffand_schematic, "--case", "slow_rppd_bcs") is None
    assert capsys.readouterr().out.count("  met ") == len(dcbench.LEAST_AT_CASE)
    written = result(tmp_path, "cml_dffand", "slow_rppd_bcs")
    assert (written["cell"], written["bench"]) == ("cml_dffand", "benches/dffand_dc.sp")
    assert set(written["judged"]) == set(dcbench.LEAST_AT_CASE)


@pytest.mark.parametrize("figure", sorted(dcbench.LEAST_AT_CASE))
def test_dffand_main_just_above_least(monkeypatch, tmp_path, capsys, dffand_schematic, dffand_measured, figure):
    key = dcbench.LEAST_AT_CASE[figure]
    with_least(monkeypatch, tmp_path, {key: math.nextafter(dffand_measured[figure], math.inf)}, "cml_dffand")
    with pytest.raises(SystemExit, match=r"1 figure\(s\) below their least value"):
        dffand_main(tmp_path, dffand_schematic, "--case", "slow_rppd_bcs")
    assert f"FAIL {figure} " in capsys.readouterr().out


def test_dffand_main_a_pair_swapped(tmp_path, capsys, dffand_schematic):
    # a master whose A pair takes A_N computes (not A)·B, and the bench must read its swing in the
    # sense of A·B as negative
    text = dffand_schematic.read_text()
    swapped = text.replace("XMAM M_N A SAM", "XMAM M_N A_N SAM").replace("XMANM M A_N SAM", "XMANM M A SAM")
    assert swapped.count("A_N SAM") == 1 and swapped.count(" A SAM") == 1 and swapped != text
    netlist = tmp_path / "cml_dffand.spice"
    netlist.write_text(swapped)
    with pytest.raises(SystemExit, match=r"1 figure\(s\) below their least value"):
        dffand_main(tmp_path, netlist, "--case", "slow_rppd_bcs")
    assert "FAIL swing_mv " in capsys.readouterr().out
    figures = result(tmp_path, "cml_dffand", "slow_rppd_bcs")["figures"]
    for name in ("swing_master_a1b1_low_mv", "swing_master_a0b1_low_mv", "swing_slave_a1b1_high_mv"):
        assert figures[name] < -200, name


def test_dffand_main_supply_split_missed(tmp_path, dffand_schematic):
    # a bench whose copies miss one load of the master reads half its current
    bench = tmp_path / "dffand_dc.sp"
    text = DFFAND_BENCH.read_text()
    assert text.count("(i(vcm)[0] + i(vcmn)[0])") == 1
    bench.write_text(text.replace("(i(vcm)[0] + i(vcmn)[0])", "i(vcm)[0]"))
    with pytest.raises(SystemExit, match="tail_master_ua \\+ tail_slave_ua \\+ buffer_ua add up to"):
        dffand_main(tmp_path, dffand_schematic, "--bench", str(bench), "--case", "slow_rppd_bcs")


def test_dffand_main_missing_netlist(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="no netlist .*absent.spice"):
        dffand_main(tmp_path, tmp_path / "absent.spice")
    monkeypatch.setattr(dcbench, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="no extracted netlist .*cml_dffand.spice"):
        dcbench.main(["cml_dffand", "--out", str(tmp_path / "out")])


@pytest.mark.parametrize("net", dcbench.INTERNAL_NETS["cml_dffand"])
def test_dffand_main_netlist_without_an_internal_net(tmp_path, dffand_schematic, net):
    netlist = tmp_path / "cml_dffand.spice"
    renamed = re.sub(rf"(?<=\s){net}(?=\s)", f"{net}X", dffand_schematic.read_text())
    netlist.write_text(renamed)
    with pytest.raises(SystemExit, match=f"has no net {net} in cml_dffand"):
        dffand_main(tmp_path, netlist)


def test_dffand_main_netlist_of_another_cell(tmp_path, dff_schematic):
    with pytest.raises(SystemExit, match="has no net TM TS M M_N TB CMB CKI CKI_N in cml_dffand"):
        dffand_main(tmp_path, dff_schematic)


def test_dffand_main_bench_without_figures(tmp_path, dffand_schematic):
    with pytest.raises(SystemExit, match="printed no figures"):
        dffand_main(tmp_path, dffand_schematic, "--bench", str(CASES / "dffand_no_figure.sp"))


def test_dffand_main_garbled_netlist(tmp_path):
    netlist = tmp_path / "cml_dffand.spice"
    netlist.write_text("* cml_dffand\n.subckt cml_dffand A A_N B B_N CK CK_N Q Q_N VBN VDD VSS\nXMTM TM VBN VSS\n")
    with pytest.raises(SystemExit, match="dcbench: "):
        dffand_main(tmp_path, netlist)
