import shutil

import pytest

from knurl import loopgain, ngspice
from knurl import spec as cml_spec

CASES = loopgain.ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def slow():
    return cml_spec.load().corner("slow_1p08V_125C")


def device_slopes(corner, figures, folder):
    """gm and gds of one hold device at the pair's operating point, by finite differences."""
    mos = " ".join(loopgain.hold_devices("cml_latch")[0][5:])
    step = 1e-3
    deck = "\n".join([f"* one hold device at {corner.name}"] + ngspice.header(corner) + [
        f"Vg g 0 {figures['common_v']}",
        f"Vd d 0 {figures['output_v']}",
        f"Vs s 0 {figures['tail_v']}",
        f"XM d g s 0 {mos}",
        ".control",
        f"dc Vg {figures['common_v']} {figures['common_v'] + step} {step}",
        f"let gm = (i(Vd)[0] - i(Vd)[1]) / {step}",
        "let base = -i(Vd)[0]",
        f"dc Vd {figures['output_v']} {figures['output_v'] + step} {step}",
        f"let gds = (i(Vd)[0] - i(Vd)[1]) / {step}",
        "echo \"gm = $&dc1.gm\"",
        "echo \"drain_a = $&dc1.base\"",
        "echo \"gds = $&gds\"",
        ".endc", ".end", ""])
    return ngspice.parse_figures(ngspice.run(deck, folder))


def test_loop_gain_against_device_slopes(slow, tmp_path):
    i0_ua = cml_spec.load().i0_ua
    figures = loopgain.measure("cml_latch", slow, i0_ua, tmp_path / "pair")
    device = device_slopes(slow, figures, tmp_path / "device")

    # each side carries half the tail, and the pair's gain is gm into the load beside ro
    assert device["drain_a"] == pytest.approx(i0_ua / 2 * 1e-6, rel=0.02)
    load = figures["load_ohms"]
    expected = device["gm"] * load / (1 + device["gds"] * load)
    assert figures["loop_gain"] == pytest.approx(expected, rel=0.05)
    assert figures["loop_gain"] > 1


def test_bcs_loads_lower_the_gain(tmp_path):
    spec = cml_spec.load()
    wcs = loopgain.measure("cml_latch", spec.corner("slow_1p08V_125C"), spec.i0_ua, tmp_path / "wcs")
    bcs = loopgain.measure("cml_latch", spec.corner("slow_rppd_bcs"), spec.i0_ua, tmp_path / "bcs")
    assert bcs["load_ohms"] < wcs["load_ohms"]
    assert bcs["loop_gain"] < wcs["loop_gain"]


def test_unknown_cell():
    with pytest.raises(loopgain.LoopError, match="no hold pair is named for cml_nocell"):
        loopgain.hold_devices("cml_nocell")


def test_missing_schematic(tmp_path):
    with pytest.raises(loopgain.LoopError, match="no schematic"):
        loopgain.hold_devices("cml_latch", tmp_path)


@pytest.mark.parametrize("case, message", [
    ("loopgain_not_crossed.cdl", "not cross-coupled"),
    ("loopgain_no_load.cdl", r"no devices \['RRR'\]"),
])
def test_garbled_schematic(slow, tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "cml_latch.cdl")
    with pytest.raises(loopgain.LoopError, match=message):
        loopgain.deck("cml_latch", slow, 100.0, cdl_dir=tmp_path)


def test_main_fails_on_unknown_case(capsys):
    with pytest.raises(SystemExit, match="no corner or DC case named nokit_corner"):
        loopgain.main(["cml_latch", "--cases", "nokit_corner"])
