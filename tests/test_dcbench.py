import functools
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from knurl import dcbench, spec as cml_spec
from knurl.dcbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "latch_dc.sp"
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


def needs_netlist(test):
    # a missing netlist or simulator fails the test rather than skipping it
    @functools.wraps(test)
    def checked(*args, **kwargs):
        assert NETLIST.is_file(), f"{NETLIST} is missing: run make library first"
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        return test(*args, **kwargs)
    return checked


def load_resistance(corner, folder, volts):
    pdk_root = os.environ["PDK_ROOT"]
    deck = ["* rppd load alone"] + dcbench.header(corner, pdk_root) + [
        f"Vload top 0 {volts}",
        "Xload top 0 0 rppd w=0.5u l=5.63u",
        ".control",
        "op",
        "let load_ohm = -v(top) / i(vload)",
        'echo "load_ohm = $&load_ohm"',
        ".endc",
        ".end",
        "",
    ]
    return dcbench.run("\n".join(deck), folder, pdk_root)["load_ohm"]


@needs_netlist
def test_swing_matches_hand_calculation(tmp_path, bcs):
    pdk_root = os.environ["PDK_ROOT"]
    figures = dcbench.run(dcbench.deck_text(BENCH, NETLIST, bcs, pdk_root, dcbench.spice_includes()), tmp_path / "bench", pdk_root)
    swing = cml_spec.load().target_swing_mv / 1000
    resistance = load_resistance(bcs, tmp_path / "load", swing)
    assert 2000 < resistance < 4000

    # first order, the whole tail current flows through one load
    expected = figures["tail_high_ua"] * 1e-6 * resistance * 1e3
    assert figures["swing_mv"] == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("line", ["tail_ua = 93.8 uA", "tail_vds_v =", "swing_mv = 1.0 2.0"])
def test_figure_line_with_more_than_a_number(line):
    with pytest.raises(BenchError, match="no numeric value"):
        dcbench.parse_figures(f"swing_mv_ok = 1.0\n{line}\n")


def sheet_resistance(corner_name):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = (models / "cornerRES.lib").read_text()
    block = text.split(f".LIB {corner_name}\n", 1)[1].split(".ENDL", 1)[0]
    return float(re.search(r"rsh_rppd\s*=\s*([0-9.]+)", block).group(1))


@needs_netlist
def test_swing_against_sheet_resistance(tmp_path, bcs):
    pdk_root = os.environ["PDK_ROOT"]
    figures = dcbench.run(dcbench.deck_text(BENCH, NETLIST, bcs, pdk_root, dcbench.spice_includes()), tmp_path / "bench", pdk_root)

    # I0 times the drawn body, rsh * l / w, leaving out the head and contact resistance
    ohms = sheet_resistance("res_bcs") * 5.63 / 0.5
    expected = cml_spec.load().i0_ua * 1e-6 * ohms * 1e3
    assert 250 < expected < 280
    assert figures["swing_mv"] == pytest.approx(expected, rel=0.08)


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
